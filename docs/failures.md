# Design failures

Each failure met while designing, with its cause and fix. Newest last.

## ldo_divider: the trim multiplexer did not conduct at ss_cold
- Seen: hand run of the amplifier, pass device and divider at mos_ss, 1.5 V, 0 C: FB floated near 0 V
  while VOUT sat at VDD.
- Cause: the first cut chose the FB tap with a 16:1 tree of nmos pass devices on taps at 0.45-0.6 V.
  With the source 0.6 V above the substrate, body effect lifts the threshold of sg13_hv_nmos above
  the 0.9 V of gate drive that a 1.5 V supply leaves.
- Fix: the trim segments moved to the top of the string, near VOUT, each shorted by a pmos with its
  gate at VSS (VSG >= 1.1 V); FB and FBPG are fixed taps. The ratio is now linear in the code.

## ldo_divider: internal nodes t0..t3 were the ports T0..T3
- Seen: FB at 0 V and 1.3 mA in a trim source in a block run of the divider.
- Cause: SPICE names are case-insensitive; the generator named the string's nodes t0..t3.
- Fix: the string's nodes are s0..s3.

## Operating point of the whole macro fails at ss_cold
- Seen: gmin and source stepping failed at mos_ss, 0 C, and ngspice's transient fallback left FB and
  VOUT at unrelated values.
- Cause: the high-ohmic string and the nA-biased amplifier leave nodes with almost no conductance to
  ground while the stepping runs.
- Fix: the benches that need an operating point (loop, psr, wake's DC values, trim) set
  `.option rshunt=1e14`: 10 fA per volt a node, far below the nA currents that they measure. The leak
  bench does not use it.
