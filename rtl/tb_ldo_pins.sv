// tb_ldo_pins -- self-checking bench of the pin view ldo_pins (Icarus: make pins).
//
// Mirrors the mode sequence of the transistor control's bench (benches/blocks/ctrl_modes.sp):
// power-down, standby, active, PG dip, standby again, active again, power-down, wake; then a PD pulse
// with PG up and PD pulses inside a wake, a supply fall, the locked wake (PD falls and EN rises at one
// edge), EN before the reference is ready, an EN pulse inside a standby wake, and TRIM changes.
// Each PG edge is checked against its parameter: not before the delay, and not later than one clk
// after it. Every output must be known (no X or Z) from the first clk edge after reset (PD = 1) on.
// Prints one "PASS <case>" or "FAIL <case>: ..." line a case and a final count; $fatal on any failure.
//
// The view runs with a standby wake (60 us) distinct from the wake from power-down (200 us), so that a
// swapped path shows. Inputs change on whole microseconds; clk's edges fall on the half microseconds.

`timescale 1ns / 1ps

module tb_ldo_pins;
  localparam int CLK_NS  = 1000;
  localparam int T_WAKE  = 200000;  // ns
  localparam int T_SB    = 60000;
  localparam int T_RDY   = 30000;
  localparam int T_FALL  = 100000;
  localparam int T_RISE  = 20000;
  localparam int US      = 1000;

  logic       clk = 1'b0;
  logic       EN, PD, vdd_ok, vout_low;
  logic [3:0] TRIM;
  wire        PG, vout_ok;
  wire  [3:0] trim_q;

  ldo_pins #(
      .CLK_NS(CLK_NS), .T_WAKE_NS(T_WAKE), .T_WAKE_SB_NS(T_SB), .T_RDY_NS(T_RDY),
      .T_PG_FALL_NS(T_FALL), .T_PG_RISE_NS(T_RISE)
  ) dut (.*);

  always #(CLK_NS / 2) clk = ~clk;  // first rising edge at 0.5 us

  // ---- bookkeeping: PG and vout_ok edges, results -----------------------------------------------
  int      n_pass = 0, n_fail = 0;
  int      n_pg_rise = 0, n_pg_fall = 0, n_ok_edge = 0;
  realtime t_pg_rise = 0, t_pg_fall = 0;
  bit      watch_x = 1'b0;

  always @(posedge PG) begin n_pg_rise++; t_pg_rise = $realtime; end
  always @(negedge PG) begin n_pg_fall++; t_pg_fall = $realtime; end
  always @(vout_ok) n_ok_edge++;

  function automatic void result(string name, bit ok, string why);
    if (ok) begin n_pass++; $display("PASS %s", name); end
    else begin n_fail++; $display("FAIL %s: %s (t = %0.1f us)", name, why, $realtime / US); end
  endfunction

  // Every output known at every falling clk edge (between the rising edges that move the view) once
  // the reset has been seen; reported at the end.
  // (^v) is X whenever any bit of v is X or Z.
  function automatic bit known(logic [5:0] v);
    return (^v) !== 1'bx;
  endfunction

  bit      x_seen = 1'b0;
  realtime t_x = 0;
  always @(negedge clk)
    if (watch_x && !x_seen && !known({PG, vout_ok, trim_q})) begin
      x_seen = 1'b1;
      t_x = $realtime;
    end

  task automatic at_us(int t_us);  // wait until the given time, which must lie ahead
    if (t_us * US < $realtime) $fatal(1, "tb_ldo_pins: the sequence ran past %0d us", t_us);
    #(t_us * US - $realtime);
  endtask

  // ---- checks -----------------------------------------------------------------------------------
  // Delay rounded up to whole clk periods: the latest edge allowed is one period after that.
  function automatic int late_ns(int t_ns);
    return ((t_ns + CLK_NS - 1) / CLK_NS) * CLK_NS + CLK_NS;
  endfunction

  // PG and vout_ok hold the given levels, with no edge, from now until end_us.
  task automatic hold(string name, int end_us, bit pg, bit ok);
    int r = n_pg_rise, f = n_pg_fall, e = n_ok_edge;
    bit now_ok;
    #1;
    now_ok = PG === pg && vout_ok === ok;
    at_us(end_us);
    result(name, now_ok && n_pg_rise == r && n_pg_fall == f && n_ok_edge == e,
           $sformatf("PG=%b vout_ok=%b at the start, expected %b %b; %0d rises, %0d falls, %0d vout_ok edges",
                     PG, vout_ok, pg, ok, n_pg_rise - r, n_pg_fall - f, n_ok_edge - e));
  endtask

  // PG and vout_ok fall at once (within 1 ns of the input's change, zero-delay RTL).
  task automatic drops_now(string name);
    #1;
    result(name, PG === 1'b0 && vout_ok === 1'b0,
           $sformatf("PG=%b vout_ok=%b 1 ns after the change", PG, vout_ok));
    #(US - 1);
  endtask

  // PG rises once, no earlier than t_ns after t0 and no later than one clk after (rounded up); the
  // wait ends on the whole microsecond after the latest edge allowed. vout_ok rises with PG.
  task automatic rises(string name, realtime t0, int t_ns);
    int      r = n_pg_rise, f = n_pg_fall;
    realtime lo = t0 + t_ns, hi = t0 + late_ns(t_ns);
    #(hi - $realtime + US / 2);
    if (n_pg_rise != r + 1 || n_pg_fall != f)
      result(name, 1'b0, $sformatf("%0d PG rises, %0d falls, expected one rise", n_pg_rise - r,
                                   n_pg_fall - f));
    else
      result($sformatf("%s (%0.1f us)", name, (t_pg_rise - t0) / US),
             t_pg_rise >= lo && t_pg_rise <= hi && PG === 1'b1 && vout_ok === 1'b1,
             $sformatf("PG rose at %0.1f us, allowed %0.1f-%0.1f us; vout_ok=%b", t_pg_rise / US,
                       lo / US, hi / US, vout_ok));
  endtask

  // PG falls once, no earlier than t_ns after t0 and no later than one clk after.
  task automatic falls(string name, realtime t0, int t_ns);
    int      r = n_pg_rise, f = n_pg_fall;
    realtime lo = t0 + t_ns, hi = t0 + late_ns(t_ns);
    #(hi - $realtime + US / 2);
    if (n_pg_fall != f + 1 || n_pg_rise != r)
      result(name, 1'b0, $sformatf("%0d PG falls, %0d rises, expected one fall", n_pg_fall - f,
                                   n_pg_rise - r));
    else
      result($sformatf("%s (%0.1f us)", name, (t_pg_fall - t0) / US),
             t_pg_fall >= lo && t_pg_fall <= hi && PG === 1'b0,
             $sformatf("PG fell at %0.1f us, allowed %0.1f-%0.1f us", t_pg_fall / US, lo / US,
                       hi / US));
  endtask

  // ---- sequence (times in us) ---------------------------------------------------------------------
  realtime t0;
  initial begin
    // reset: power-down from time 0 with EN high, as ctrl_modes.sp's 0-100 us
    PD = 1'b1; EN = 1'b1; vdd_ok = 1'b1; vout_low = 1'b0; TRIM = 4'b1010;
    @(posedge clk) #1;
    result("reset: every output known at the first clk edge",
           known({PG, vout_ok, trim_q}), $sformatf("PG=%b vout_ok=%b trim_q=%b", PG, vout_ok,
                                                         trim_q));
    watch_x = 1'b1;
    hold("power-down (PD = 1, EN = 1): PG = 0, vout_ok = 0", 100, 1'b0, 1'b0);

    PD = 1'b0; EN = 1'b0;
    hold("standby (PD = 0, EN = 0): PG = 0, vout_ok = 0", 200, 1'b0, 1'b0);

    EN = 1'b1; t0 = $realtime;
    rises("active from standby: PG at T_WAKE_SB_NS", t0, T_SB);
    hold("active: PG = 1, vout_ok = 1", 300, 1'b1, 1'b1);

    vout_low = 1'b1;
    #1 result("short dip: vout_ok falls at once", vout_ok === 1'b0, "vout_ok still 1");
    hold("short dip (50 us < T_PG_FALL_NS): PG held", 350, 1'b1, 1'b0);
    vout_low = 1'b0;
    #1 result("short dip's end: vout_ok back at once, PG still 1", vout_ok === 1'b1 && PG === 1'b1,
              $sformatf("PG=%b vout_ok=%b", PG, vout_ok));

    at_us(400); vout_low = 1'b1; t0 = $realtime;
    falls("PG dip (150 us): PG falls at T_PG_FALL_NS", t0, T_FALL);
    hold("PG dip: PG = 0, vout_ok = 0 until VOUT returns", 520, 1'b0, 1'b0);
    TRIM = 4'b0101;       // as ctrl_modes.sp's code change, here inside the dip
    at_us(550); vout_low = 1'b0; t0 = $realtime;
    #1 result("dip's end: vout_ok back at once", vout_ok === 1'b1, "vout_ok still 0");
    rises("dip's end: PG back at T_PG_RISE_NS", t0, T_RISE);
    result("TRIM sampled: trim_q = 0101", trim_q === 4'b0101, $sformatf("trim_q=%b", trim_q));

    at_us(600); EN = 1'b0;
    drops_now("standby again (EN falls): PG and vout_ok fall at once");
    hold("standby again: PG = 0, vout_ok = 0", 700, 1'b0, 1'b0);

    EN = 1'b1; t0 = $realtime;
    at_us(720); TRIM = 4'b1111;       // a code change inside the wake moves no timing
    rises("active again: PG at T_WAKE_SB_NS, TRIM changed inside the wake", t0, T_SB);
    result("TRIM sampled: trim_q = 1111", trim_q === 4'b1111, $sformatf("trim_q=%b", trim_q));

    at_us(800); PD = 1'b1;            // EN stays 1: PD overrides it
    drops_now("power-down (PD = 1, EN = 1): PG and vout_ok fall at once");
    hold("power-down: PG = 0, vout_ok = 0", 900, 1'b0, 1'b0);

    PD = 1'b0; t0 = $realtime;
    rises("wake from power-down (PD falls, EN = 1): PG at T_WAKE_NS", t0, T_WAKE);

    at_us(1200); PD = 1'b1;
    drops_now("PD pulse with PG up: PG falls at once");
    at_us(1205); PD = 1'b0; t0 = $realtime;
    rises("PD pulse with PG up: the whole wake again, from the pulse's end", t0, T_WAKE);

    at_us(1500); PD = 1'b1; at_us(1501); PD = 1'b0;
    at_us(1600); PD = 1'b1; at_us(1601); PD = 1'b0; t0 = $realtime;
    rises("PD pulse inside a wake: the wake restarts from its end", t0, T_WAKE);

    at_us(1900); vdd_ok = 1'b0;
    drops_now("supply fall (vdd_ok = 0): PG and vout_ok fall at once");
    at_us(1910); vdd_ok = 1'b1; t0 = $realtime;
    rises("supply back: the wake as from power-down", t0, T_WAKE);

    at_us(2200); PD = 1'b1; EN = 1'b0;
    at_us(2250); PD = 1'b0; EN = 1'b1; t0 = $realtime;
    rises("locked wake (PD falls and EN rises at one edge): PG at T_WAKE_NS", t0, T_WAKE);

    at_us(2500); PD = 1'b1;
    at_us(2550); PD = 1'b0; EN = 1'b0; t0 = $realtime;
    at_us(2560); EN = 1'b1;           // standby shorter than T_RDY_NS: the reference is not ready
    rises("EN before the reference is ready: PG at T_WAKE_NS from PD's fall", t0, T_WAKE);

    at_us(2800); EN = 1'b0;
    at_us(2810); EN = 1'b1;
    at_us(2840); EN = 1'b0;
    at_us(2850); EN = 1'b1; t0 = $realtime;
    rises("EN pulse inside a standby wake: the standby wake restarts", t0, T_SB);

    at_us(3000); vout_low = 1'b1; vdd_ok = 1'b0;
    drops_now("supply fall during a dip: PG falls at once");
    at_us(3010); vout_low = 1'b0; vdd_ok = 1'b1; t0 = $realtime;
    rises("supply back after the dip: the wake as from power-down", t0, T_WAKE);

    result("no unknown output at any falling clk edge after reset", !x_seen,
           $sformatf("first at %0.1f us", t_x / US));
    $display("%0d passed, %0d failed", n_pass, n_fail);
    if (n_fail != 0) $fatal(1, "tb_ldo_pins: %0d case(s) failed", n_fail);
    $finish;
  end
endmodule
