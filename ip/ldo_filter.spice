* ldo_filter: low-pass between the raw reference VREF and the error amplifier's input VREFF.
* A MOS pseudo-resistor (PMOS at VSG = 0, in weak inversion) with a cap_cmim to VSS.
*
* Sizing rule. The pseudo-resistor's conductance g at 0 V across moves by about three decades
* between ss_cold and ff_hot, so the two ends are set by different corners:
*   - ff_hot (largest g, cap_bcs = 0.9 C) sets the corner: g_ff / (2 pi 0.9 C) <= 10 Hz;
*   - ss_cold (smallest g) sets the tolerable leakage into VREFF (review R3):
*     I_leak <= 1e-3 VREF g_ss.
* Narrow, moderately long devices spread least over process and temperature (about 2000:1 for
* w/l = 1u/2u, against 3400:1 for 5u/0.5u), so the same ff_hot corner leaves a larger g at ss_cold.
* Probe at VDS = 1 mV, per 1u/2u device: g = 2.1e-13 S (tt), 6.5e-15 S (ss_cold), 1.3e-11 S (ff_hot).
* With 32 in parallel and C = 9.1 pF (benches/blocks/vreff_filter.sp, with the idle speed-up):
* corner 8.0 Hz at ff_hot (20 % margin), 0.12 Hz at tt, 2.9 mHz at ss_cold; 1 kHz attenuation
* 41.6 dB at ff_hot. g_ss = 1.75e-13 S tolerates 1.05e-16 A of leakage at VREF = 0.6 V.
* Above about 54 dB the response floors on the pseudo-resistor's drain junction and overlap
* to its gate and well (about 20 fF from VREF to VREFF; the idle speed-up adds 0.3 dB).
*
* Leakage: the PMOS well and gate sit at VREF, so its drain junction on VREFF sees
* VREF - VREFF (about 0 V) and adds no current of its own; the well-to-substrate junction
* loads VREF, whose 1 MOhm source impedance turns pA into uV. The cap's top plate
* (PLUS) is on VREFF, its bottom plate on VSS, so substrate coupling lands on VSS.

.subckt ldo_filter VREF VREFF VSS
* pseudo-resistor: gate = source = well = VREF, drain = VREFF. 32 x 1u/2u: g_ff = 4.1e-10 S
* sets the 8 Hz ff_hot corner with 9.1 pF; narrow and 2u long for the smallest corner spread
xmr VREFF VREF VREF VREF sg13_hv_pmos w=1u l=2u m=32
* filter cap: 2 x 55u x 55u = 9.1 pF (1.5 fF/um2); the least that keeps the ff_hot corner
* at 8 Hz, so the speed-up charges it with only 5.5 pC (11 us at 0.5 uA)
xc1 VREFF VSS cap_cmim w=55u l=55u
xc2 VREFF VSS cap_cmim w=55u l=55u
.ends ldo_filter
