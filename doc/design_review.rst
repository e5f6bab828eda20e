Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and reported faults that they
could show. A second reading of the plan and the specification added cases
S1 and S2, a reading of the plan for the drawn core added D1 to D5 and the
findings on the first cut F1 to F4, and a reading of the model's plan added
M2 to M4. Nothing in any reading was simulated. M1 came from the first run of
the model bench. Each
case stays in this table with the test or run that covers it and where it
stands at the last sign-off run, which simulates the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covering test or run, and where it stands
   * - R1
     - 5.5 mA through an RL of 300 ohm drops more than the 1.62 V supply at
       ss_cold with res high, so M1, M2 and the buffer sink sit in triode.
     - high
     - RL near 150 ohm with gm near 73 mS; at most 0.9 V across RL and an LNA
       output of 0.7 V or more at ss_cold; AC-coupled buffer with its own
       gate bias BBIAS.
     - `make headroom` (benches/headroom.sp, schematic only, because it reads device operating points) at ss_cold: least Vds - Vdsat 123 mV (M1, high range), 0.84 V across RL and the LNA output at 0.78 V, all within the budget. A current-reuse PMOS carries part of the M1 current (design notes).
   * - R2
     - With matched input the gain is Rf/Rs - 1, so the first sizing gave
       S21 near 8 dB, under the 9 dB row, and lowest at ff_cold.
     - high
     - LNA voltage gain of 18 dB or more (Rf near 450 ohm, gm RL near 11),
       buffer -5 dB, S21 budget 11.5 dB at tt and 10 dB at ff_cold, low
       range re-centred with Rf || Rp near 150 ohm.
     - gain_hi and function_hi at every corner: S21 11.75 dB at ff_hot and 14.50 dB at tt, transient 11.68 dB at ff_hot, from the sign-off run of the extracted core (signoff run signoff/cavrin.toml). The 11.5 dB budget at tt and 10 dB at ff_cold (13.27 dB) are met.
   * - R3
     - Nodal noise of the first sizing put the chain NF at 4.7 to 5.5 dB at
       ss_hot against the 5 dB row.
     - high
     - NF budget derived from the same gm RL as the gain, 3.5 dB at tt and
       4.3 dB at ss_hot.
     - nf at every corner with the gate resistance: 3.88 dB at tt and 4.85 dB at ff_hot, from the sign-off run of the extracted core (signoff run signoff/cavrin.toml) and from signoff run signoff/cavrin_core.toml. The 4.5 dB budget is open in signoff/pending (three attempts in the design notes).
   * - R4
     - An NMOS range switch on the output side stays off in the low range at
       ss_cold, and an NMOS passing VCAS to the M3 gate passes only about
       0.8 V.
     - medium
     - Cf on the output side so that Msw sits at the gate DC level; the M3
       gate takes VCAS through a transmission gate.
     - gain_lo, s11_lo and function_lo at ss_cold: 2.16 dB, -10.83 dB and 2.07 dB, from the sign-off run of the extracted core (signoff run signoff/cavrin.toml). The feedback capacitor is split so that Msw switches at 0 V; the M3 gate takes VCAS through a transmission gate.
   * - R5
     - A 50 ohm load beside the sparam port halves the load and flatters mu;
       a source resistor given temp=290 is at 290 C and reads the NF low.
     - medium
     - The sparam ports are the only terminations; the noise source
       resistor has temp=16.85 and the load noisy=0.
     - tests/rf.test (3 dB pad: S21, mu, NF of 3.0 dB) and tests/noise_source.test. ngspice offsets a resistor's instance temp by TNOM, so the bench gives temp=-10.15 for 290 K; the test holds that line to 0 dB at -40, 27 and 85 C and shows the offset follow TNOM.
   * - R6
     - The 1.33 A path has no simulated resistance, so the ESD rows pass for
       any bus or diode layout.
     - high
     - An interconnect model of the ESD path (esd_bus) with 0.35 ohm in all,
       and a test that fails on a pad diode perimeter under 100 um or a core
       diode perimeter under 40 um.
     - esd_ps and esd_nd on the extracted core, whose four bus legs carry their totals from the drawing (D1, S1), and tests/diode_perimeter.tcl on the schematic and on the extracted netlist in make test. The 0.35 ohm budget left the plan; the legs total 2.13 to 3.32 ohm with 1.11 ohm of diode on-resistance each, and the gate peaks at 2.97 V (PS) and 3.10 V (ND), from the sign-off run of the extracted core (signoff run signoff/cavrin.toml).
   * - R7
     - An RC of 0.5 us releases the clamp while 0.15 to 0.5 A still flows and
       the rail climbs to 2.5 to 3.6 V; turn-on within 1 ns is too slow.
     - high
     - RC of at least 1 us at ff_cold, clamp gate within 0.3 V of VDD 0.4 ns
       after the edge at ss_cold, inverter PMOS 0.3 V below threshold during
       the 10 us ramp at ss_hot, 20 pF of decoupling in the IP.
     - The ESD decks run 2 us and print rail_peak_v and clamp_on_us; the project rows esd_rail_ps and esd_rail_nd hold the rail to 3.6 V (1.62 V worst), and clamp_ramp peaks at 5.32 uA on the unbiased extracted core, from the sign-off run of the extracted core (signoff run signoff/cavrin.toml). The trigger is 1.38 us at tt and 1.06 us at ff_cold on the extracted clamp alone (design notes). The turn-on budget at 0.4 ns left the plan, which now budgets the rail peak (2.5 V, met).
   * - R8
     - ESD decks that keep the powered supply network tie VDD to VSS, so a
       dead clamp still passes esd_ps; IBIAS and GAIN_HI on node 0 bias the
       mirror from the zap.
     - medium
     - The ESD decks drive only RFIN and the return rail, and every other
       pin goes to a rail through 1 Gohm.
     - The ESD decks drive only RFIN and the return rail, every other pin through 1 Gohm. The planted layout fault clamp_trigger (trigger resistor drawn 250 times too short) is caught by esd_ps in the faults check of the sign-off run of the extracted core (signoff run signoff/cavrin.toml).
   * - R9
     - After a range change the gate DC recovers through RB with a time
       constant of 0.5 to 1 us, and the low-range gain reads up to 1.7 dB
       high; the low-to-high switch was never run.
     - medium
     - RB (Cin + Cf (1 + gm RL)) at most 200 ns; the system bench switches
       both ways and measures each window five time constants after its
       switch.
     - system prints settle_hi_ns and settle_lo_ns against the gate's settled value: at most 0.94 us over the corners, before each window at 1 us, from the sign-off run of the extracted core (signoff run signoff/cavrin.toml); the crossings read at most 0.94 us in make crossings before the bias mirror change.
   * - R10
     - A 13 us system transient at 10 ps steps takes 6 to 22 minutes a
       corner on extracted netlists.
     - medium
     - The system bench keeps its windows short and the model is compared
       with the AC chain; budget of 3 minutes a corner.
     - The longest run is the system transient, 28 s of CPU at ss_cold on the extracted core (signoff sim of system alone), within the 3-minute budget; the time of `.ci/run` on a clean clone is recorded in the README.
   * - R11
     - With Cin of 15 pF the worst S11 is -11.8 dB at 0.5 GHz at ff.
     - low
     - Cin of at least 20 pF and a core node budget of 700 fF.
     - s11_hi and s11_lo at ff_cold: -10.70 dB and -9.33 dB, from the sign-off run of the extracted core (signoff run signoff/cavrin.toml). Cin is 20 pF.
   * - S1
     - The ESD benches take the path resistance from a hand-set model that
       nothing ties to the drawn diodes, contacts and buses. A drawn path of
       0.7 ohm would put the gate near 3.8 V while the benches still read
       about 3.4 V.
     - high
     - Each resistor of esd_bus carries the geometry it assumes. Once the
       core is drawn, a script must compute the path resistance from the
       drawn metal, contacts and diode spreading at worst-case sheet values,
       feed it to the ESD benches and fail above 0.35 ohm.
     - scripts/leg_totals.tcl totals each leg from the drawn core's nets (cuts at the kit's high-end values, bus metal, 1.11 ohm of diode on-resistance) and tests/leg_totals.test checks it on a case counted by hand. The 0.35 ohm budget left the plan (design notes); the legs are 2.13 to 3.32 ohm.
   * - S2
     - The drawn core is four separate cells and is never assembled, so the
       buses that carry 1.33 A and the wiring between blocks are in no
       layout, and an open or swapped rail between blocks can't be caught.
     - high
     - A parent layout must place and wire the four cells with the line's
       two ends as ports, pass DRC and LVS, and give the netlist that the
       extracted rows simulate.
     - layout/cavrin_core.tcl places the four drawn pieces and draws the four bus legs; DRC and LVS pass in signoff run signoff/cavrin_core.toml, and the extraction is the netlist every extracted row simulates.
   * - D1
     - A capacitance-only extraction of one drawn core joins every diode's rail with the clamp's, so the ESD runs see a 0 ohm path.
     - high
     - Each bus leg is a metal4 resistor with the kit's marker, in the layout and the schematic; scripts/core_netlist.tcl gives it its total from scripts/leg_totals.tcl.
     - esd_ps and esd_nd print each leg as simulated (drop over current at the current peak, 1.6 to 3.9 ohm over -40 to 85 C, because the kit's metal temperature coefficient scales the set value too); tests/core_netlist.test fails when a leg of the simulated netlist is under its total, on a planted case and on the built netlist.
   * - D2
     - sparam reads @m device parameters, which an extracted block renumbers, so every sparam run would fail; the clamp gate was probed by its schematic path.
     - high
     - No bench that runs the core reads a device parameter; headroom moved to benches/headroom.sp, run by make headroom on the schematic; g, d and the clamp gate are ports of the core.
     - every bench at every corner on the extracted core in the sign-off run of the extracted core (signoff run signoff/cavrin.toml).
   * - D3
     - No bench instantiates cavrin_core, so its nf row cannot run and the layout is never simulated.
     - medium
     - cavrin instantiates cavrin_core and lna keeps only the passives; both configurations name the core's extraction.
     - signoff run on both configurations, each simulating build/extract/cavrin_core.spice.
   * - D4
     - The clamp-trigger fault patches a schematic that no run simulates once the clamp is drawn; the clamp bench ran the clamp schematic alone.
     - medium
     - The slip lives in layout/rail_clamp.tcl and the fault remakes the extraction (build = make extract); the clamp bench runs the unbiased extracted core; a second circuit fault (buffer_coupling) sits in outbuf, which stays schematic.
     - the faults check: clamp_trigger fails esd_ps, buffer_coupling fails gain_hi; clamp_leak 0.031 uA at ff_hot on the extracted core.
   * - D5
     - Magic keeps every finger as a device, about 500 MOS, which would slow every ESD run past its budget.
     - medium
     - scripts/core_netlist.tcl merges equal parallel fingers into one kit device with m and mult at the finger's width.
     - tests/core_netlist.test; the 12 ESD runs take about 6 s on 7 cores and the whole models run about 6 minutes with its faults (README).
   * - F1
     - The kit's plain diode models carry no series resistance; with 1.1 ohm per diode the gate reads 3.49 V.
     - high
     - Each leg includes 1.11 ohm, the series resistance of the kit's ESD diode subcircuits; the clamp is 6000 um and the taps are contacted densely (design notes).
     - esd_ps and esd_nd at every ESD point: 2.97 V and 3.10 V worst, within the 3.3 V budget; oxide_peak_v 3.10 V worst.
   * - F2
     - M1's gate resistance is in neither the kit's model nor the extraction; fed from one end its fingers add about 7 ohm.
     - high
     - Every M1 finger is contacted at both ends; the estimate from the drawn fingers (4.1 ohm) sits in series with g in lna.
     - nf at every corner: 4.85 dB worst (ff_hot), over the 4.5 dB budget, which is listed in signoff/pending as out of reach.
   * - F3
     - S11 at 2 GHz is -0.08 - j0.14 at tt, not at the centre of the chart.
     - medium
     - The line delay and the LNA's Rf were retuned with the drawn core; project row s11_2ghz_hi at most -20 dB at tt.
     - sparam s11_2ghz_hi_db: -17.67 dB at tt (-0.130 - j0.012), missed and listed out of reach in signoff/pending after three attempts, because -20.2 dB at tt came only with a setting that broke the binding S11 row at ss_hot (design notes), from the sign-off run of the extracted core (signoff run signoff/cavrin.toml), with its real and imaginary parts printed.
   * - F4
     - The system windows ran at 66 to 85 ps steps, the gain read 0.25 dB low with a false harmonic; the reference current was on from the start; settling was taken against the onset value.
     - medium
     - PWL corners every 20 ps in each window, the reference current rising with the supply, settling against the mean over the next window.
     - system against sparam: within 0.013 dB at tt on the schematic, and 0.044 dB (high range) and 0.024 dB (low range) on the extracted core at tt; the third harmonic reads -68 to -71 dBc.
   * - M1
     - A model built from blocks that each see their own supply leaves out the buffer's signal current in the package that the amplifier shares; the first model read 0.245 dB under the transistors in the high range at tt and S11 at 2 GHz 3 dB better.
     - high
     - The buffer deck reads its supply admittance and the amplifier deck its transimpedances from VDD to its output and input; the model closes that loop (design notes).
     - model_hi and model_lo at every corner: 0.062 dB and 0.026 dB worst, S11 at 2 GHz within 0.72 dB, from `signoff sim signoff/cavrin.toml model` at the five corners.
   * - M2
     - A shunt-feedback amplifier's output impedance and noise figure depend on its source, so an amplifier deck fed from 50 ohm gives Friis the wrong stage figures.
     - medium
     - The amplifier deck is fed from the protection's output impedance and loaded by the buffer's input impedance, each made as R with L or C at 2 GHz; the buffer's noise deck is fed from each range's amplifier output impedance.
     - the model's noise figure against .noise of the whole IP: within 0.013 dB at every corner (model bench).
   * - M3
     - Icarus compiles the model on its defaults when the parameter file is empty or short, so a bench at ff_hot could compare the typical model and pass on a partial file.
     - medium
     - The generator writes every parameter from the block runs; a test holds the count and the layout of the file.
     - tests/model_bench.test (model-parameters, 39 entries); the model bench at every corner.
   * - M4
     - A real-number model that turns an x or z on the range pin into one of the ranges hides an unconnected pin in chip simulations.
     - medium
     - Every real output is NaN for x or z.
     - tests/model/cavrin_tb.sv in `make test`: x and z give NaN on every output, and no output is NaN with the pin at 0 or 1.
