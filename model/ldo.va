// ldo_model: behavioural model of the ldo macro (1.2 V, 0-100 uA, IHP SG13G2), for system runs of
// seconds of supercapacitor life. Pins as the macro: VDD VSS VOUT EN PD TRIM3..TRIM0 PG.
//
// Continuous time only (OpenVAF): every event of the circuit is a smooth function of a state here;
// no cross, timer, transition or absdelay. Each state is an internal node whose voltage obeys
//   Cs ddt(x) = Cs f(x, ...)   (Cs = 1 nF scales the rate, in V/s, into amperes for the solver).
// The equations, in order (doc/model.md names the symbols and how model/fit.py fits each one):
//   logic    en, pd, t3..t0: lg(V(pin)/V(VDD) - 0.5); enr = 1 - pd, ena = en enr; code = 8 t3 + ...
//   vref     d vr/dt  = (enr hdr VREF0 (1 + KLINE (VDD - VDDF)) - vr) / TAU_REF
//   RDY      d xr/dt  = (2 enr hdr - xr) / tau_x, tau_x = T_RDY / ln 2 rising, 1 us falling;
//            rdy = lg((xr - 1) / 0.02): RDY T_RDY after ENR; hdr = lg((VDD - VTRIP) / 5 mV)
//   ARM      d xa/dt  = (2 ena rdy - xa) / tau_a, tau_a = T_HOLD / ln 2 rising, 1 us falling;
//            arm = 1 - lg((xa - 1) / 0.02): ARM set while not active with RDY, cleared T_HOLD after
//   VREFF    d vf/dt  = (vr - vf) / TAU_F + arm rdy SLEW lg((err - E0) / 2 VW) lg(err / 0.2 mV)
//                       + arm rdy err / T_PULL (1 - lg((|err| - 5 mV) / 1 mV))
//                       - arm (1 - rdy) vf / 1 us,   err = vr - vf
//            the speed-up's injection: its comparator pair (25 units on VREF, 1 on VREFF) hands the
//            injection mirror the logistic share of its tail; the turn-off is that smooth function
//            of VREFF's error, ending as err crosses 0 (the comparator's trip); the hold then pulls
//            VREFF onto VREF both ways within about 5 mV until ARM falls
//   BOOST    d bst/dt = (btarget - bst) / tau_b, btarget = (1 - off)(1 - pgs), tau_b 1 us up,
//            TAU_BOOST down; d pgs/dt = (pg (1 - pgs) - off pgs) / 1 us (PG seen since OFF fell)
//   loop     off = 1 - ena rdy;  e = vf - beta(code) (vo - KLOOP (VDD - VDDF) + RLOAD ip)
//            d y/dt   = (1 - off) sr tanh(wu e / (beta sr)) - off (y + VDEAD) / 1 us - windup
//            sr = SR (1 + (KBOOST - 1) bst), wu = WU (1 + (KWU - 1) bst): two poles, the loop's
//            integrator wu and the output pole GP / COUT; the amplifier's slew limits y
//   pass     ip = (1 - off) smin(GP (y - vo), (VDD - vo) / RON) >= 0: dropout as RON
//   VOUT     COUT d vo/dt = ip - iload - vo / RDIV - bst IBLEED - off vo GDIS
//   PG       cmp = lg((beta vo / vr - th) / 0.2 %), th = TH_RISE - (TH_RISE - TH_FALL) pgf
//            d pgf/dt = (ena rdy cmp - pgf) / tau_p, tau_p = T_PGR / ln 2 up, T_PGF / ln 2 down
//            PG = VDD lg((pgf - 0.5) / 0.02)
//   supply   I(VDD) = ip + IPD + enr ISB + ena (IACT + bst IBOOST) (the load's own current is in ip)
//
// Defaults: the fit at the typical corner ("signoff sim signoff/ldo.toml model --corner tt --samples 0",
// schematic, its model_params.txt; doc/model.md has the three corners). TAU_F, T_PULL, TRIM_STEP,
// COUT, KLOOP, GDIS, TH_RISE, TH_FALL, T_PGF and RPG are model constants, not fitted.
`include "constants.vams"
`include "disciplines.vams"

// logistic of x / w, 0..1
`define LG(x, w) (0.5 * (1.0 + tanh((x) / (w))))

module ldo_model(VDD, VSS, VOUT, EN, PD, TRIM3, TRIM2, TRIM1, TRIM0, PG);
    inout VDD, VSS, VOUT, PG;
    input EN, PD, TRIM3, TRIM2, TRIM1, TRIM0;
    electrical VDD, VSS, VOUT, EN, PD, TRIM3, TRIM2, TRIM1, TRIM0, PG;
    // states (V)
    electrical vr, xr, xa, vf, bst, pgs, y, pgf;

    // reference and RDY
    parameter real VREF0 = 0.5396 from (0.1:1.0);         // V, raw reference at VDDF (ldo_vref)
    parameter real KLINE = 0.002367 from [-1:1];          // 1/V, VREF's relative change per volt of VDD
    parameter real VDDF = 1.8 from (1.0:3.0);             // V, supply at which the parameters were fitted
    parameter real TAU_REF = 8.447e-07 from (1e-9:1e-3);  // s, time constant of VREF's start
    parameter real T_RDY = 3.503e-05 from (1e-7:1e-3);    // s, ENR rise to RDY
    parameter real VTRIP = 1.324 from (0.5:2.0);          // V, VDD below which RDY falls (headroom)
    // filter and speed-up
    parameter real TAU_F = 0.1 from (1e-4:1e6);           // s, filter time constant C_F / g_pseudo
    parameter real SLEW = 4.735e+04 from (1:1e9);         // V/s, VREFF's slew while the speed-up injects
    parameter real E0 = 0.1376 from (0:1);                // V, VREFF error at which the injection is half its full value
    parameter real VW = 0.04524 from (1e-5:0.5);          // V, slope factor of the injection's taper (n UT of the pair)
    parameter real T_HOLD = 0.0003269 from (1e-6:1);      // s, RDY (while active) to ARM's fall: the hold's end, DONE
    parameter real T_PULL = 5e-6 from (1e-9:1);           // s, the hold's pull of VREFF onto VREF (model constant)
    // loop
    parameter real BETA8 = 0.4499 from (0.1:1.0);         // 1, VFB / VOUT at code 8
    parameter real TRIM_STEP = 0.0143 from [0:0.1];       // 1, relative VOUT step per trim code
    parameter real SR = 7642 from (1:1e9);                // V/s, output slew of the unboosted loop
    parameter real KBOOST = 5.935 from [1:100];           // 1, slew factor in BOOST
    parameter real WU = 6.927e+04 from (1:1e9);           // rad/s, unity-gain frequency, unboosted
    parameter real KWU = 5.935 from [1:100];              // 1, unity-gain factor in BOOST
    parameter real GP = 0.0005007 from (1e-12:1);         // S, pass conductance onto VOUT (p2 = GP / COUT)
    parameter real VDEAD = 0.7191 from [0:2];             // V, gate swing from OFF's pull-up to the pass device's turn-on
    parameter real COUT = 200e-12 from (1e-15:1e-6);      // F, output capacitance (the 200 pF cmim)
    parameter real RON = 49.9 from (1:1e7);               // Ohm, pass device fully on (dropout / current)
    parameter real RLOAD = 7.605 from [0:1e6];            // Ohm, load regulation dVOUT / dIload
    parameter real KLOOP = 0 from [-1:1];                 // 1, loop's own VOUT change per volt of VDD
    parameter real RDIV = 7.612e+05 from (1e3:1e12);      // Ohm, divider and minimum-current sink on VOUT
    parameter real IBLEED = 6.271e-06 from [0:1e-3];      // A, bleeder on VOUT at full boost
    parameter real TAU_BOOST = 0.0001134 from (1e-7:1);   // s, decay of the boost after PG
    parameter real GDIS = 1e-5 from (0:1);                // S, output discharge while OFF
    // power-good
    parameter real TH_RISE = 0.95 from (0.5:1.0);         // 1, PG rises at this share of the nominal VOUT
    parameter real TH_FALL = 0.92 from (0.5:1.0);         // 1, PG falls at this share
    parameter real T_PGR = 5.236e-06 from (1e-8:1e-2);    // s, PG's rise delay
    parameter real T_PGF = 100e-6 from (1e-8:1e-2);       // s, PG's fall delay: the plan's 100 us, shorter
                                                          // than ldo_pgood's (about 150 us at tt); not
                                                          // compared with the transistors
    parameter real RPG = 1e3 from (1:1e9);                // Ohm, PG's output resistance
    // supply currents
    parameter real IPD = 1.094e-08 from [0:1e-3];         // A, power-down current
    parameter real ISB = 1.354e-07 from [0:1e-3];         // A, added in standby (reference, bias, filter)
    parameter real IACT = 5.428e-07 from [0:1e-3];        // A, added while active (amplifier, pass device's aids, PG)
    parameter real IBOOST = 1.783e-06 from [0:1e-3];      // A, the amplifier's extra at full boost (the bleeder's is in ip)

    real Cs, vdd, en, pd, enr, ena, code, beta, hdr, rdy, tau_x, off, btarget, tau_b, sr, wu;
    real arm, tau_a, err, e, ip, idrv, ilim, vo, th, cmp, ptarget, tau_p, pg, ylim, dv, windup;

    analog begin
        Cs = 1e-9;
        vdd = max(V(VDD, VSS), 0.05);
        vo = V(VOUT, VSS);
        en = `LG(V(EN, VSS) / vdd - 0.5, 0.05);
        pd = `LG(V(PD, VSS) / vdd - 0.5, 0.05);
        code = 8 * `LG(V(TRIM3, VSS) / vdd - 0.5, 0.05) + 4 * `LG(V(TRIM2, VSS) / vdd - 0.5, 0.05)
             + 2 * `LG(V(TRIM1, VSS) / vdd - 0.5, 0.05) + `LG(V(TRIM0, VSS) / vdd - 0.5, 0.05);
        enr = 1 - pd;
        ena = en * enr;
        beta = BETA8 / (1 + TRIM_STEP * (code - 8));

        // reference: first-order start; RDY T_RDY after ENR while the headroom holds
        hdr = `LG(vdd - VTRIP, 5e-3);
        I(vr) <+ Cs * ddt(V(vr));
        I(vr) <+ -Cs * (enr * hdr * VREF0 * (1 + KLINE * (vdd - VDDF)) - V(vr)) / TAU_REF;
        tau_x = 1e-6 + (T_RDY / ln(2.0) - 1e-6) * `LG(2 * enr * hdr - V(xr), 0.02);
        I(xr) <+ Cs * ddt(V(xr));
        I(xr) <+ -Cs * (2 * enr * hdr - V(xr)) / tau_x;
        rdy = `LG(V(xr) - 1, 0.02);

        // ARM: set while not active with RDY, cleared T_HOLD after (the hold's end, DONE)
        tau_a = 1e-6 + (T_HOLD / ln(2.0) - 1e-6) * `LG(2 * ena * rdy - V(xa), 0.02);
        I(xa) <+ Cs * ddt(V(xa));
        I(xa) <+ -Cs * (2 * ena * rdy - V(xa)) / tau_a;
        arm = 1 - `LG(V(xa) - 1, 0.02);

        // filter and speed-up: injection up to SLEW, tapering as VREFF's error falls through E0;
        // clamped to VSS while ARM and not RDY (power-down)
        I(vf) <+ Cs * ddt(V(vf));
        err = V(vr) - V(vf);
        I(vf) <+ -Cs * (err / TAU_F + arm * rdy * SLEW * `LG(err - E0, 2 * VW) * `LG(err, 2e-4)
                        + arm * rdy * err / T_PULL * (1 - `LG(abs(err) - 5e-3, 1e-3))
                        - arm * (1 - rdy) * V(vf) / 1e-6);

        // BOOST: from OFF's fall until PG is seen, then decaying with TAU_BOOST
        off = 1 - ena * rdy;
        I(pgs) <+ Cs * ddt(V(pgs));
        I(pgs) <+ -Cs * (`LG(V(PG, VSS) / vdd - 0.5, 0.05) * (1 - V(pgs)) - off * V(pgs)) / 1e-6;
        btarget = (1 - off) * (1 - V(pgs));
        tau_b = 1e-6 + (TAU_BOOST - 1e-6) * `LG(V(bst) - btarget, 0.01);
        I(bst) <+ Cs * ddt(V(bst));
        I(bst) <+ -Cs * (btarget - V(bst)) / tau_b;

        // loop: slew-limited integrator (pole at wu) and the output pole GP / COUT
        sr = SR * (1 + (KBOOST - 1) * V(bst));
        wu = WU * (1 + (KWU - 1) * V(bst));
        idrv = GP * (V(y) - vo);
        ilim = max(vdd - vo, 0) / RON;
        // smooth min of the drive and the dropout limit, then no negative current (PMOS only sources)
        ip = 0.5 * (idrv + ilim - sqrt((idrv - ilim) * (idrv - ilim) + 1e-16));
        ip = (1 - off) * 0.5 * (ip + sqrt(ip * ip + 1e-18));
        e = V(vf) - beta * (vo - KLOOP * (vdd - VDDF) + RLOAD * ip);
        // anti-windup: the command y goes no further than the point where the drive meets the limit
        ylim = vo + ilim / GP + 0.05;
        dv = V(y) - ylim;
        windup = 0.5 * (dv + sqrt(dv * dv + 1e-6)) / 1e-6;
        I(y) <+ Cs * ddt(V(y));
        I(y) <+ -Cs * ((1 - off) * sr * tanh(wu * e / (beta * sr)) - off * (V(y) + VDEAD) / 1e-6 - windup);

        // output node: pass current in, divider, bleeder and OFF's discharge out
        I(VDD, VOUT) <+ ip;
        I(VOUT, VSS) <+ COUT * ddt(vo) + vo / RDIV + V(bst) * IBLEED * `LG(vo - 0.1, 0.02) + off * vo * GDIS;

        // power-good: FBPG against raw VREF with hysteresis; first-order rise and fall delays
        th = TH_RISE - (TH_RISE - TH_FALL) * V(pgf);
        cmp = `LG(beta * vo / max(V(vr), 1e-3) - th, 2e-3);
        ptarget = ena * rdy * cmp;
        tau_p = (T_PGF + (T_PGR - T_PGF) * `LG(ptarget - V(pgf), 0.02)) / ln(2.0);
        I(pgf) <+ Cs * ddt(V(pgf));
        I(pgf) <+ -Cs * (ptarget - V(pgf)) / tau_p;
        pg = `LG(V(pgf) - 0.5, 0.02);
        I(PG, VSS) <+ (V(PG, VSS) - pg * vdd) / RPG;

        // supply current besides the pass current
        I(VDD, VSS) <+ IPD + enr * ISB + ena * (IACT + V(bst) * IBOOST);
    end
endmodule
