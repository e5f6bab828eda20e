Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and reported faults that they
could show. A second reading of the plan and the specification added cases
S1 and S2. Nothing in either reading was simulated. Each case stays in this
table with the test or run that covers it and where it stands at the last
sign-off run.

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
     - sparam prints headroom_min_mv at every corner. The least is 147 mV (M1, high range) at ss_cold, and the drop across RL is at most 0.82 V (ss_hot), from the sign-off run of the schematic (signoff run signoff/cavrin.toml). A current-reuse PMOS carries part of the M1 current, which the plan did not have (design notes).
   * - R2
     - With matched input the gain is Rf/Rs - 1, so the first sizing gave
       S21 near 8 dB, under the 9 dB row, and lowest at ff_cold.
     - high
     - LNA voltage gain of 18 dB or more (Rf near 450 ohm, gm RL near 11),
       buffer -5 dB, S21 budget 11.5 dB at tt and 10 dB at ff_cold, low
       range re-centred with Rf || Rp near 150 ohm.
     - gain_hi and function_hi at every corner: S21 11.3 dB at ff_hot and 14.0 dB at tt, transient 11.1 dB at ff_hot, from the sign-off run of the schematic (signoff run signoff/cavrin.toml). The 11.5 dB budget at tt is met; 10 dB at ff_cold is met (12.8 dB).
   * - R3
     - Nodal noise of the first sizing put the chain NF at 4.7 to 5.5 dB at
       ss_hot against the 5 dB row.
     - high
     - NF budget derived from the same gm RL as the gain, 3.5 dB at tt and
       4.3 dB at ss_hot.
     - nf at every corner: 3.74 dB at tt against the 3.5 dB budget, 4.21 dB at ss_hot and 4.82 dB at ff_hot against the 5 dB limit, from the sign-off run of the schematic (signoff run signoff/cavrin.toml). M1 gives F - 1 of about 0.8, twice the budget (design notes). The budgets of 3.5 and 4.3 dB are open in signoff/pending.
   * - R4
     - An NMOS range switch on the output side stays off in the low range at
       ss_cold, and an NMOS passing VCAS to the M3 gate passes only about
       0.8 V.
     - medium
     - Cf on the output side so that Msw sits at the gate DC level; the M3
       gate takes VCAS through a transmission gate.
     - gain_lo, s11_lo and function_lo at ss_cold: 2.66 dB, -14.4 dB and 2.36 dB, from the sign-off run of the schematic (signoff run signoff/cavrin.toml). The feedback capacitor is split so that Msw switches at 0 V (design notes); the M3 gate takes VCAS through a transmission gate.
   * - R5
     - A 50 ohm load beside the sparam port halves the load and flatters mu;
       a source resistor given temp=290 is at 290 C and reads the NF low.
     - medium
     - The sparam ports are the only terminations; the noise source
       resistor has temp=16.85 and the load noisy=0.
     - tests/rf.test (3 dB pad: S21, mu, NF of 3.0 dB) and tests/noise_source.test. ngspice 45 adds 27 C to a resistor's instance temp, so the bench gives temp=-10.15 for 290 K and the test holds that line to 0 dB at -40, 27 and 85 C.
   * - R6
     - The 1.33 A path has no simulated resistance, so the ESD rows pass for
       any bus or diode layout.
     - high
     - An interconnect model of the ESD path (esd_bus) with 0.35 ohm in all,
       and a test that fails on a pad diode perimeter under 100 um or a core
       diode perimeter under 40 um.
     - esd_ps and esd_nd with esd_bus, and tests/diode_perimeter.tcl on the schematic netlists in make test. The path is modelled at 1.37 ohm (PS) and 1.60 ohm (ND) from contact counts, above the 0.35 ohm budget, which is open in signoff/pending. The gate peaks at 2.97 V, from the sign-off run of the schematic (signoff run signoff/cavrin.toml).
   * - R7
     - An RC of 0.5 us releases the clamp while 0.15 to 0.5 A still flows and
       the rail climbs to 2.5 to 3.6 V; turn-on within 1 ns is too slow.
     - high
     - RC of at least 1 us at ff_cold, clamp gate within 0.3 V of VDD 0.4 ns
       after the edge at ss_cold, inverter PMOS 0.3 V below threshold during
       the 10 us ramp at ss_hot, 20 pF of decoupling in the IP.
     - esd decks run 2 us and print rail_peak_v and clamp_on_us; the project rows esd_rail_ps and esd_rail_nd hold the rail to 3.6 V (1.81 V worst), and clamp_ramp peaks at 3.3 uA, from the same run. The trigger was sized for 1.4 us nominal and 1.06 us at ff_cold by block runs of rail_clamp alone, which CI does not run. The turn-on budget is missed: the esd_ps deck prints clamp_lag_v of 0.78 V at 0.4 ns at ss_cold, open in signoff/pending.
   * - R8
     - ESD decks that keep the powered supply network tie VDD to VSS, so a
       dead clamp still passes esd_ps; IBIAS and GAIN_HI on node 0 bias the
       mirror from the zap.
     - medium
     - The ESD decks drive only RFIN and the return rail, and every other
       pin goes to a rail through 1 Gohm.
     - The ESD decks drive only RFIN and the return rail, every other pin through 1 Gohm. The planted fault clamp_trigger (trigger resistor in the wrong unit) takes esd_ps to 5.15 V and is caught in every sign-off run.
   * - R9
     - After a range change the gate DC recovers through RB with a time
       constant of 0.5 to 1 us, and the low-range gain reads up to 1.7 dB
       high; the low-to-high switch was never run.
     - medium
     - RB (Cin + Cf (1 + gm RL)) at most 200 ns; the system bench switches
       both ways and measures each window five time constants after its
       switch.
     - system prints settle_hi_ns and settle_lo_ns. The gate is within 1 mV of its final value 780 ns (tt) and at most 900 ns (ss_hot) after a switch, before the window at 1 us, from the sign-off run of the schematic (signoff run signoff/cavrin.toml). The first time constant is 130 ns; a slower second mode sets the settling (design notes).
   * - R10
     - A 13 us system transient at 10 ps steps takes 6 to 22 minutes a
       corner on extracted netlists.
     - medium
     - The system bench keeps its windows short and the model is compared
       with the AC chain; budget of 3 minutes a corner.
     - sparam prints headroom_min_mv at every corner. The least is 147 mV (M1, high range) at ss_cold, and the drop across RL is at most 0.82 V (ss_hot), from the sign-off run of the schematic (signoff run signoff/cavrin.toml). A current-reuse PMOS carries part of the M1 current, which the plan did not have (design notes).0
   * - R11
     - With Cin of 15 pF the worst S11 is -11.8 dB at 0.5 GHz at ff.
     - low
     - Cin of at least 20 pF and a core node budget of 700 fF.
     - sparam prints headroom_min_mv at every corner. The least is 147 mV (M1, high range) at ss_cold, and the drop across RL is at most 0.82 V (ss_hot), from the sign-off run of the schematic (signoff run signoff/cavrin.toml). A current-reuse PMOS carries part of the M1 current, which the plan did not have (design notes).1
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
     - Not built yet. esd_bus states the geometry behind each value; the script that derives them from the layout is open in signoff/pending (esd_path_from_layout).
   * - S2
     - The drawn core is four separate cells and is never assembled, so the
       buses that carry 1.33 A and the wiring between blocks are in no
       layout, and an open or swapped rail between blocks can't be caught.
     - high
     - A parent layout must place and wire the four cells with the line's
       two ends as ports, pass DRC and LVS, and give the netlist that the
       extracted rows simulate.
     - Not built yet. The assembled core layout is open in signoff/pending (drawn_core_assembly), with the four drawn cells.
