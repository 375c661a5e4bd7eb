// ldo_pins -- pin view of the ldo macro for the digital designer: the modes and PG timing of the
// transistor control (ip/ldo_ctrl.spice, ldo_pgood), with VDD and VOUT as flags, no analog values.
//
//   PD EN vdd_ok | mode        | PG                                           | vout_ok
//   1  x  x      | power-down  | 0 at once                                    | 0
//   0  x  0      | supply out  | 0 at once (supply-fall path); its return     | 0
//                |             | restarts the reference, as after power-down  |
//   0  0  1      | standby     | 0 at once; the reference runs                | 0
//   0  1  1      | active      | rises T_WAKE_NS after PD's fall (also when EN | 1 from PG's rise on,
//                |             | rose before the reference had run T_RDY_NS), | while vout_low = 0
//                |             | or T_WAKE_SB_NS after EN's rise in a standby |
//                |             | with the reference ready; then falls once    |
//                |             | vout_low has lasted T_PG_FALL_NS (deglitch)  |
//                |             | and rises T_PG_RISE_NS after vout_low ends   |
//
// Inputs are the macro's pins (EN, PD, TRIM) and two flags of its analog state that a digital bench
// drives: vdd_ok (1 while VDD is within 1.5-2.2 V) and vout_low (1 while a load transient holds VOUT
// below PG's falling threshold, 92 % of nominal). TRIM moves VOUT's value only: it is sampled into
// trim_q and has no effect on any timing.
//
// Timing: every delay counts periods of clk (CLK_NS), rounded up to a whole period; an output moves on
// the first clk edge at or after the delay, so at most one period late and never early. Falls caused
// by PD, EN or vdd_ok are immediate: they are the asynchronous, active-high reset of the registers.
// vout_low is read only once the wake has ended. Defaults are bounds from the specification and the
// plan, not typical figures: the wake and rise delays are upper bounds, T_PG_FALL_NS a lower bound on
// the deglitch, which ldo_pgood makes longer (about 150 us at tt; doc/pins.md).

`timescale 1ns / 1ps

module ldo_pins #(
    parameter int CLK_NS       = 1000,    // ns, period of clk; one period is the view's resolution
    parameter int T_WAKE_NS    = 200000,  // ns, PD fall (EN = 1) to PG: the specification's 200 us limit
    parameter int T_WAKE_SB_NS = 200000,  // ns, EN rise in standby to PG: no tighter locked row, so
                                          // the specification's wake limit (from enable) applies
    parameter int T_RDY_NS     = 30000,   // ns, reference start, PD fall to RDY: the locked budget at
                                          // ss_cold (row vref_rdy, 30 us)
    parameter int T_PG_FALL_NS = 100000,  // ns, PG's deglitch: a VOUT dip shorter than this keeps PG;
                                          // a lower bound: ldo_pgood's is about 150 us at tt
    parameter int T_PG_RISE_NS = 20000    // ns, VOUT back above the threshold to PG's rise: the plan's
                                          // bound on pgood's rise delay at ss_cold
) (
    input  logic       clk,       // free-running clock of the digital domain, period CLK_NS
    input  logic       EN,        // pin: 1 = regulate (when PD = 0)
    input  logic       PD,        // pin: 1 = true power-down, overrides EN
    input  logic [3:0] TRIM,      // pin: trim code, 8 nominal
    input  logic       vdd_ok,    // flag: VDD within 1.5-2.2 V
    input  logic       vout_low,  // flag: VOUT below PG's falling threshold (load dip)
    output logic       PG,        // pin: power good
    output logic       vout_ok,   // flag: VOUT regulates (within 2 % of its value)
    output logic [3:0] trim_q     // TRIM as sampled: the code that sets VOUT's value
);

  // Delays in clk periods, rounded up. A delay of K periods ends on the (K+1)-th edge after its start
  // (the first edge lies anywhere in the first period), i.e. when K edges have been counted before it.
  localparam int K_WAKE = (T_WAKE_NS + CLK_NS - 1) / CLK_NS;
  localparam int K_SB   = (T_WAKE_SB_NS + CLK_NS - 1) / CLK_NS;
  localparam int K_RDY  = (T_RDY_NS + CLK_NS - 1) / CLK_NS;
  localparam int K_FALL = (T_PG_FALL_NS + CLK_NS - 1) / CLK_NS;
  localparam int K_RISE = (T_PG_RISE_NS + CLK_NS - 1) / CLK_NS;
  localparam int K_MAX  = (K_SB > K_FALL ? K_SB : K_FALL) > K_RISE ?
                          (K_SB > K_FALL ? K_SB : K_FALL) : K_RISE;
  localparam int W_REF  = $clog2(K_WAKE + 1);
  localparam int W_CNT  = $clog2(K_MAX + 1);
  // the same delays at the widths of the counters that meet them
  localparam logic [W_REF-1:0] R_WAKE = W_REF'(K_WAKE);
  localparam logic [W_REF-1:0] R_RDY  = W_REF'(K_RDY);
  localparam logic [W_CNT-1:0] C_SB   = W_CNT'(K_SB);
  localparam logic [W_CNT-1:0] C_FALL = W_CNT'(K_FALL);
  localparam logic [W_CNT-1:0] C_RISE = W_CNT'(K_RISE);

`ifndef SYNTHESIS
  initial begin
    if (CLK_NS <= 0) $fatal(1, "ldo_pins: CLK_NS must be positive");
    if (T_RDY_NS <= 0 || T_RDY_NS >= T_WAKE_NS)
      $fatal(1, "ldo_pins: T_RDY_NS must lie between 0 and T_WAKE_NS (the reference starts within the wake)");
  end
`endif

  // The reference runs while PD = 0 and the supply is in range; a supply fall stops it (RDY falls) and
  // re-arms the speed-up, so its return wakes the macro as from power-down (architecture, A2).
  wire ref_rst = PD | ~vdd_ok;
  // Active: EN = 1 as well. Leaving active drops PG and vout_ok at once (ldo_ctrl: ENA gates pgood).
  wire act_rst = ref_rst | ~EN;

  // ---- reference start: clk edges counted since the reference was enabled, saturating at K_WAKE ----
  logic [W_REF-1:0] ref_cnt;
  always_ff @(posedge clk or posedge ref_rst)
    if (ref_rst)                 ref_cnt <= '0;
    else if (ref_cnt != R_WAKE)  ref_cnt <= ref_cnt + 1'b1;

  wire rdy = ref_cnt >= R_RDY;  // the reference is ready (RDY): a wake from here is a standby wake

  // ---- active: the wake and PG's deglitch ---------------------------------------------------------
  typedef enum logic [2:0] {
    ENTRY,    // first edge in active: decide which wake this is
    WAKE_PD,  // wake as from power-down: PG at the reference's start + T_WAKE_NS
    WAKE_SB,  // wake from standby, the reference ready: PG at entry + T_WAKE_SB_NS
    UP,       // PG = 1; counts the edges of a VOUT dip
    DOWN      // PG = 0 after a dip longer than the deglitch; counts the edges since VOUT returned
  } state_t;

  state_t           state;
  logic [W_CNT-1:0] cnt;      // edges counted in the present state
  logic             woke;     // the wake has ended: VOUT regulates unless it dips

  always_ff @(posedge clk or posedge act_rst)
    if (act_rst) begin
      state <= ENTRY;
      cnt   <= '0;
      PG    <= 1'b0;
      woke  <= 1'b0;
    end else begin
      case (state)
        ENTRY: begin
          if (rdy) state <= WAKE_SB;          // the reference ran in standby
          else     state <= WAKE_PD;          // from power-down, or EN before the reference was ready
          cnt <= 1;                           // this edge is the first of the wake
        end
        WAKE_PD:
          if (ref_cnt >= R_WAKE) begin        // wake from the reference's start
            state <= UP;  PG <= 1'b1;  woke <= 1'b1;  cnt <= '0;
          end
        WAKE_SB:
          if (cnt >= C_SB) begin
            state <= UP;  PG <= 1'b1;  woke <= 1'b1;  cnt <= '0;
          end else cnt <= cnt + 1'b1;
        UP:
          if (!vout_low) cnt <= '0;
          else if (cnt >= C_FALL) begin       // the dip outlasted the deglitch
            state <= DOWN;  PG <= 1'b0;  cnt <= '0;
          end else cnt <= cnt + 1'b1;
        DOWN:
          if (vout_low) cnt <= '0;
          else if (cnt >= C_RISE) begin       // pgood's rise delay after VOUT's return
            state <= UP;  PG <= 1'b1;  cnt <= '0;
          end else cnt <= cnt + 1'b1;
        default: begin
          state <= ENTRY;  cnt <= '0;  PG <= 1'b0;  woke <= 1'b0;
        end
      endcase
    end

  assign vout_ok = woke & ~vout_low;

  // ---- trim: sampled every edge, no reset (the pins' buffers run in every mode) ---------------------
  always_ff @(posedge clk) trim_q <= TRIM;

endmodule
