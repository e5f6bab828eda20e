Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and reported faults that they
could show. A second reading of the plan and the specification added cases
S1 and S2, a reading of the plan for the drawn core added D1 to D5 and the
findings on the first cut F1 to F4, and a reading of the model's plan added
M2 to M4, and the runs of the built IP over its operating range V1 to V10 with a reading of the revised plan P1 to P6. Nothing in the readings was simulated. M1 came from the first run of
the model bench. Each
case stays in this table with the test or run that covers it. The figures of
the R to M rows come from the sign-off run of the drawn core at the five
corners, before the grid, the VSSO pin and the constant-gm bias; the V and P
rows give where each stands at the grid run named in them.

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
   * - V1
     - Over the 45-point grid the extracted design missed high-range S11 (-6.53 dB at ff, res high, 85 C, 1.62 V), the low-range gain (-4.47 dB at ff, res low, 85 C, 1.62 V) and NF (5.58 dB there). At low supply on fast silicon VCAS fell to 1.07 V and the loop gain dropped.
     - high
     - VCAS and M1's current from a constant-gm bias loop inside the NMOS mirror fed by IBIAS, with NMOS replicas of M1 and M2 referred to VSS, so M1's gm follows 1/R of the poly and not VDD (design notes, bias and amplifier over the range).
     - the locked RF rows at all 45 points (signoff run signoff/cavrin.toml on commit 0114050, extracted core): the low-range gain now holds (-2.44 to 1.96 dB), the high-range S11 reads -7.34 dB at ff_cold, 85 C, 1.62 V and NF 5.40 dB at ff_hot, 85 C, 1.62 V, both unmet and pending with three recorded circuit changes.
   * - V2
     - With VSS through 0.25 nH and RFOUT's load at board ground, mu read 0.82 near 6 GHz at ff, res low, -40 C, 1.98 V, because the buffer's output current returned through the VSS bond, which is M1's source.
     - high
     - The buffer's sink returns through its own ground pin VSSO with 40 pF and 2 ohm from VDD to VSSO, and a 100 ohm gate stopper rolls the follower off above the band (design notes, package and stability).
     - mu_hi and mu_lo over the grid: 1.11 at ff_hot, -40 C, 1.98 V; project rows mu_hi_lvss and mu_lo_lvss with 0.5 nH on both grounds: 1.05 (signoff run signoff/cavrin.toml on commit 0114050, extracted core); the sweep from 0 to 0.5 nH is in the design notes. Met.
   * - V3
     - The ND bench started from a false operating point at tt and ff, -40 C, and read the gate 0.5 V high.
     - medium
     - Both ESD decks start with uic and no .ic list, hold the zap at 0 V for 5 ns and print start_max_v over every node vector at 5 ns.
     - project rows esd_start_ps and esd_start_nd at every corner at -40 and 85 C: 0 V (signoff run signoff/cavrin.toml on commit 0114050, extracted core); the fault esd_nd_uic removes uic and is caught (0.45 V at ss_hot, -40 C). Met. The false start now reads up to 0.45 V, not 0.65 V, because the new clamp driver and bleeder change it.
   * - V4
     - The leg totals stopped where each leg lands on the clamp's rail and used the n-diode value for the p-diode; the limit was reached with 1.33 (ND) and 1.42 (PS) times the legs.
     - high
     - Legs counted to the clamp's finger array with its own rails, 1.2 ohm a diode, metal5 shunts over the clamp's rails; the 3.3 V budget at 1x and a run with every leg at 1.5 times its total.
     - esd_gate_ps and esd_gate_nd at every ESD point with legs of 2.35 to 3.56 ohm: 3.10 and 3.29 V at ss_cold, 85 C (signoff run signoff/cavrin.toml on commit 0114050, extracted core), inside the 3.3 V budget. With every leg at 1.5 times its total a separate run read 3.90 and 4.12 V, unmet; signoff refuses the leg scale as a row parameter, so it is a 'tool:' row in signoff/pending.
   * - V5
     - The core pair sat about 250 um of routing from g across the clamp, with no wire load for that route in any run.
     - medium
     - lna_core is placed above the clamp with its gate end 4 um from the core pair; the routes to the Cin site are 10 um from the core pair and 7.5 um to g, loaded with 3 fF and 2 fF in cavrin.
     - DRC and LVS of the core in signoff run signoff/cavrin_core.toml: clean. The S11 rows on the new floorplan as in V1. 20 fF more on core and g takes the low-range S11 to -7.79 dB, listed as margin_wire_load.
   * - V6
     - The pad pair's metal2 IO stripe necks carried about 95 mA each in ND, 1.0 to 1.07 times the adiabatic melting density.
     - high
     - Each conductor's density printed by scripts/leg_totals.tcl against half its adiabatic melting density, derived in the design notes; the neck widening is not drawn yet.
     - tests/leg_totals.test holds the densities; the pad pair's pw2nd stripes and necks read 2.20 times the limit, unmet and listed in signoff/pending (esd_metal_density).
   * - V7
     - A 1 us supply ramp fired the clamp, and the datasheet gave no shortest ramp.
     - medium
     - The datasheet gives the shortest ramp that keeps the clamp off at the longest-RC point with fast devices, from a run.
     - The datasheet and README make a ramp of 5 us or longer from 0 V to VDD a condition of use, the shortest that keeps the clamp off at ff, res and cap high, 85 C, 1.98 V. Met.
   * - V8
     - The shipped model has the tt parameters only and no supply, bias or power-down pins, so away from tt it differs from the transistors.
     - medium
     - A parameter set for each corner written by the model bench and the transistor view's pins, a later step of the model.
     - open, listed in signoff/pending (review_V8); the model rows still compare a model re-parameterised at each corner.
   * - V9
     - The datasheet's table showed two unmet rows with no mark and gave power at tt only.
     - low
     - The table generator marks every row met, unmet or out of reach from signoff/pending and names each row's worst point; min, typ and max run over the grid.
     - tests/datasheet.test (status, worst point in both orders, garbled limit, a met row still pending fails); doc/datasheet_table.rst from the final sign-off run.
   * - V10
     - With the grid on the ramp row the clamp drew 247.5 uA during the 10 us ramp at ff, res and cap high, 85 C, 1.98 V.
     - high
     - A three-stage driver whose small first stage alone sees the trigger's lag, with a 100 kohm bleeder on the clamp gate (design notes, clamp and ESD path over the range).
     - clamp_ramp over the grid: 4.91 uA worst at ss_cold, -40 C, 1.98 V and 4.29 uA at ff_cold, 85 C, 1.98 V; clamp_leak 0.033 uA (signoff run signoff/cavrin.toml on commit 0114050, extracted core). Met.
   * - P1
     - A low range that just meets a grid budget of +-2.5 dB reads beyond +-3 dB over mismatch, and the spread was mostly common to both ranges.
     - high
     - Shares of the spread from simulated 1 % perturbations (design notes), a bias whose gm follows 1/R of the poly and rises with temperature, and the mismatch rows at the low range's two worst grid points.
     - gain_lo over the grid -2.44 to 1.96 dB (signoff run signoff/cavrin.toml on commit 0114050, extracted core); mismatch rows at ff_hot, 85 C, 1.62 V and ss_cold, 27 C, 1.98 V read -2.83 to -2.06 and 1.51 to 2.49 dB (signoff sim, 30 seeds). The -2.0 dB budget end is missed (budget_gain_lo).
   * - P2
     - The 20 mW budget could not hold the NF at ff_hot, and 4.7 dB over the grid needs about 24.8 mW.
     - high
     - Power budget 24 mW at tt from a noise table at the worst NF point, NF budget 4.8 dB.
     - power 22.4 mW at tt (signoff run signoff/cavrin.toml on commit 0114050, extracted core), within the 24 mW budget; NF 5.40 dB at ff_hot, 85 C, 1.62 V misses the 4.8 dB budget and the limit (pending).
   * - P3
     - The ESD metal budget covered the legs, but the conductors at melting were the IO stripe necks, which no leg contained.
     - high
     - Every conductor in the zap path.
     - as V6
   * - P4
     - An ESD start check on the t = 0 point reads the bench's own initial conditions and can never fail.
     - medium
     - uic with no .ic list, the zap held for 5 ns, the check over every node vector at 5 ns, and a case without uic that must fail.
     - as V3
   * - P5
     - After the passive swap no corner paired high passives with 85 C or low passives with -40 C, the trigger's longest and shortest RC.
     - medium
     - clamp_ramp over the grid, the ESD rows at every corner at -40 and 85 C, the hold read at res and cap low, -40 C.
     - clamp_ramp over the grid as V10; the hold reads at least 1.16 us at ff_hot, -40 C (design notes). Met.
   * - P6
     - A mu row with 0.5 nH at the corners' own supply and temperature never visits ff, res low, -40 C, 1.98 V.
     - medium
     - The 0.5 nH rows carry the grid.
     - as V2
