Design notes
============

Each note records a design failure met while building the IP, its cause and
the fix. The notes under the first headings come from the first cut and every
figure in them is from the schematic. Where a note names the sign-off run it is
`signoff run signoff/cavrin.toml` on the whole IP; the other figures come from
block runs made while designing, with the block in a testbench of its own at tt
unless a corner is named, which are not part of CI. The notes under "Drawn
core" say for each figure whether it comes from the schematic or from the
extracted core.

Amplifier
---------

Gain too low for the headroom
   The input device reaches a gm/Id of only 10.5 at the bias density of
   20 uA/um, so gm RL near 11 needed 1.05 V across RL at tt and 1.2 V at
   ss_cold. A current-reuse PMOS (34 units of 5/0.2 um, gate following g
   through a 4 pF capacitor) now carries about 2.7 mA from VDD into the
   cascode node, and its gm adds to that of M1. RL is 250 ohm and the drop
   across it is at most 0.82 V over corners.

Cascode node loss
   The intrinsic gain of M1 at L = 0.15 um is about 13, which cost 2 dB at
   the cascode node. The reuse gm, RL of 250 ohm and Rf of 520 ohm restore it.

Input device noise
   M1 contributes F - 1 of about 0.8 against the 0.4 budgeted, because of the
   kit's excess channel noise and a 1/f share of 10 % still present at 2 GHz.
   The reuse device and the full current budget recover part of it.

Model binning of multi-finger devices
   The kit bins a device with nf on its total width. One w=350 nf=70 input
   device fell in another bin than the 5 um bias diode and mirrored 12 % high
   at tt and 23 % low at ff_cold, and the buffer sink drew 5.6 mA in place of
   5 mA. Every mirrored device (M1, the reuse PMOS, the follower and the sink)
   is now built from separate nf=1 instances of the 5 um unit.

Range switch with no drive
   With Msw at the gate DC level (0.87 V) it had 0.75 V of gate drive at
   ss_cold and stayed off, and even an LVT device gave 200 ohm. The feedback
   capacitor is split in two (Cf1 on the gate side, Cf2 on the output side)
   and the network between them is held at VSS by 2 kohm, so Msw switches at
   0 V and is 12 ohm on at ss_cold.

PMOS mirror error
   An L = 0.15 um PMOS mirror erred by 32 to 55 % with Vsd. L = 0.2 um brings
   it to 3 to 11 %, and the reuse reference is cascoded with VCAS like M1, which
   narrowed the spread of the drop across RL from 0.26 to 0.89 V to 0.39 to
   0.82 V.

Low-frequency stability
   With feedback capacitors of 10 pF or less, mu fell to 0.86 near 0.1 GHz in
   the low range. Cf1 and Cf2 are 15 pF.

Gate bias ringing
   With 5 kohm holding the feedback network at VSS the gate bias rang for over
   1 us after a range change. 2 kohm fixed it.

Package resonance
   The 1 nH package inductance rang with the 20 pF decoupling at 61 ohm near
   1.1 GHz. A damping branch of 7 ohm and 20 pF brings the peak to 14 ohm.

Input resistance at 3 GHz
   The output pole raised Rin to 70 ohm at 3 GHz. 20 fF across Rf brings it
   to 59 ohm.

Low-range current
   With 73 input fingers the low-range supply current was 5.72 mA. 70 fingers
   give 5.48 mA.

MIM bottom plates
   The kit's MIM model carries no bottom-plate capacitance, and lna is never
   drawn, so extraction will not add it either. Estimated plates (14 aF/um2)
   are now in lna. They cost 0.3 dB of gain, about 0.2 dB of NF and 140 fF on
   the core node, which moved the worst high-range S11 from -17.7 to -10.6 dB
   at tt before the pi network was retuned.

Protection and clamp
--------------------

Pi section centre
   With a lossless 70 ohm line, landing S11 exactly at the centre of the
   chart needs equal shunt capacitance at both ends, about 550 fF at the pad
   against its 350 fF budget. The line delay (44 ps) was set for the least
   S11 at 2 GHz instead, which reads -29.8 dB (reflection -0.029 + 0.015j)
   against a 50 ohm load with 0.45 pF.

Input resistance at the top of the band
   With the real LNA in place of the 50 ohm and 0.45 pF model the worst
   high-range S11 is -10.6 dB near 2.9 GHz at tt, where the LNA input
   resistance falls. Line delays from 38 to 48 ps gave -9.8 to -11.0 dB, so
   the fix lies in the LNA. This misses the -12 dB budget and meets the
   -8 dB limit at tt.

ESD path resistance
   At the kit's high-end contact resistance the diode contacts alone add 0.55
   to 0.75 ohm for a diode of the planned capacitance, so the modelled path
   is 1.37 ohm in PS and 1.60 ohm in ND against the 0.35 ohm budget. Meeting
   it would take several times the diode area and break the capacitance and
   S11 budgets. The gate still peaks at 2.97 V or less, because the core pair
   and the line keep most of the drop off the gate. Well spreading under high
   injection is not modelled, so the legs of esd_bus were a lower bound. The
   drawn core replaced esd_bus with four leg resistors whose totals come from
   the drawing (see Drawn core).

Clamp turn-on
   The clamp gate is 0.78 V below VDD 0.4 ns after the zap edge at ss and
   -40 C, against the 0.3 V budget, and comes within 0.3 V at 0.48 ns. The
   IP's VDD node carries about 40 pF and reaches the driver threshold only at
   0.36 ns. A wider or regular-Vt driver PMOS changed it by 0.02 V, and a
   lower-Vt driver breaks the supply-ramp budget. The rail peaks at 1.81 V.

Clamp release
   A clamp whose trigger time constant is 100 times too short lets go after
   about 14 ns. The rail then charges to 9.7 V at tt while the gate behind
   Cin and RB reads only 3.2 V, so esd_ps alone would pass it. The project
   row esd_rail_ps holds the rail to 3.6 V.

Solver stall in the ESD transient
   The kit diodes have a near-zero series resistance, which leaves tens of
   microamps and tenths of a millivolt of solver noise on their terminals.
   At default tolerances this stalled the time step once the zap current had
   decayed, and a run on the whole IP was unfinished after 15 minutes. The
   ESD decks set abstol=3e-5 and vntol=3e-4 and allow steps of up to 2 ns
   after the edge. On the stand-in amplifier the figures moved by less than
   6 mV against default settings.

Simulation time of the finger arrays
   Separate nf=1 instances of every finger (70 for M1, 34 for the reuse
   device, 50 each in the buffer) made a 100 ns ESD run take 145 s. Each
   array is now one kit device with m and mult, which the kit's mismatch
   model scales by 1/sqrt(mult), and gives the same S21 and S11 to 0.001 dB.

Low-range gain over corners
   The first whole-IP sign-off run put the low-range S21 at 3.43 dB at
   ss_cold (limit 3 dB) and -1.46 dB at ff_hot, with 1.53 dB at tt, and the
   transient low-range gain at 3.14 dB at ss_cold. Rp of 225 ohm left the
   range about 1.5 dB above its centre. Three values of Rp were run at every
   corner (sparam, schematic): 225 ohm gave -1.46 to 3.43 dB, about 190 ohm
   gave -2.09 to 2.86 dB and about 170 ohm gave -2.54 to 2.45 dB. About
   180 ohm (l = 2.13 um) gives -2.31 to 2.66 dB with 0.72 dB at tt.

Output buffer
-------------

Coupling loss
   With a 0.8 pF coupling capacitor the buffer gain was -5.5 dB. 1.8 pF gives
   -4.6 dB for 16 fF more load on the LNA output.

Negative input resistance
   The follower showed -5 to -7 ohm in series with its input from 2 to 10 GHz
   into the 50 ohm port (a magnitude of S11 up to 1.04). A 20 ohm gate resistor removed it
   at no cost in gain.

Sink gate coupling
   With 1.8 pF on the sink gate, -31 dB of the output swing reached that gate.
   3.6 pF brings it to -36 dB.

Buffer gate bias
   The follower and sink replicas each need 0.81 V at 20 uA/um, so the
   replica stack wants 1.72 V at tt and 1.86 V at ss_cold. Its PMOS feed
   enters triode and BBIAS settles at 1.57 to 1.64 V. The buffer works there
   (-4.5 dB and 4.5 mA at ss_cold), because its headroom holds down to
   1.05 V.

Benches and measurement
-----------------------

System transient too slow
   The first system bench limited every step to 20 ps over 13.8 us and did not
   finish at tt within 10 minutes. The tone windows now take their step from
   three triangle sources whose corners are breakpoints, and the ramp and the
   settling run at the error limit. The run takes about 11 s at tt with the
   same gain to 0.001 dB as with steps of half the size.

Settling read into the tone
   The settling time first read 1000.7 ns in both directions, because the
   tone's first cycles moved the gate before the window that was taken as
   settled. Settling is now judged up to the last point before the tone
   starts.

Noise source temperature
   ngspice offsets a resistor's instance temp by TNOM, whatever the circuit
   temperature. TNOM is 27 C here, so the source resistor with temp=16.85 ran
   at 317 K and a bare 50 ohm source read F = 1.093. The noise bench now gives
   temp=-10.15, and a test holds the bench's own source line to 0 dB at -40, 27
   and 85 C. A second test raises TNOM to 50 C and reads the 0.33 dB that the
   offset then gives, so the offset is shown to follow TNOM.

Tone windows at a step that resolves the tone
   The triangle sources that were to hold the step inside the tone windows made
   no breakpoints, and the windows ran at 66 to 85 ps steps. The gain read
   0.25 dB low and a false third harmonic near -25 dBc appeared. The envelope
   is now a PWL source with a corner every 20 ps inside each window
   (benches/system_envelope.inc, written by scripts/envelope.tcl), because
   ngspice makes every PWL corner a breakpoint. On the schematic at tt the
   largest step in a window is 10.5 ps, the transient gains lie 0.009 dB (high
   range) and 0.013 dB (low range) from S21 and the third harmonic reads
   -71.5 dBc (signoff sim of system and sparam, schematic, tt). The reference
   current now rises with the supply, and settling is judged against the mean
   gate voltage over the next window.

Drawn core
----------

The runs named here are `signoff run signoff/cavrin.toml` (and `signoff sim` of
single benches of it) on the extracted core unless the schematic is named.
"Extracted" means the project's own netlist of cavrin_core
(build/extract/cavrin_core.spice), with each bus leg at its total from the
drawing.

Gate peak with the diode on-resistance
   With 1.11 ohm of diode on-resistance in each leg, the value of the kit's ESD
   diode subcircuits, the planned legs of 2.5 to 3.8 ohm put the input gate at
   3.71 V (PS) and 3.73 V (ND) at ss and 85 C on the schematic, over the 3.6 V
   limit, with the rail at 1.81 V. The clamp NMOS was doubled to 6000 um
   (300 fingers of 20 um). The schematic then read 3.27 V with the rail at
   1.61 V, the ramp current 3.6 uA and the leakage 0.026 uA at ff and 85 C.

Weak p-tap contacts in the first drawn pairs
   The first drawn pairs had one licon column on each 0.17 um p-tap, and a p+
   licon is 840 ohm at the high-end value. The VSS legs totalled 4.36 ohm (pad)
   and 5.83 ohm (core), and ND put the gate at 4.32 V with the doubled clamp
   (schematic with those legs). The taps beside the pw2nd stripes are now
   0.95 um wide with three licon columns, and the pd2nw n-taps 0.59 um with
   two. The legs are 2.13 (VDD, pad), 2.60 (VSS, pad), 2.85 (VDD, core) and
   3.32 ohm (VSS, core), and the gate peaks at 2.97 V (PS) and 3.10 V (ND) at
   ss and 85 C, extracted.

Gate resistance of M1
   The generator contacts each finger at one end at L = 0.15 um, which gave
   13.6 ohm at the gate. A poly and local-interconnect comb adds a contact at
   the open end of every finger, which brings 70 fingers to 5.1 ohm and
   100 fingers to 4.1 ohm at the high-end poly and contact values, for about
   9 fF more at the gate. The estimate sits in lna as rgate.

Floating nodes in the extraction
   Every bench of the first extracted run noted an operating point found only
   by ngspice's transient fallback, with a singular matrix at a metal4 node.
   Magic extracts the body of each metal-resistor marker as a node that only
   capacitors reach. Leaving out the capacitors that Magic marks as floating
   missed two marker bodies, whose operating point then came from the
   transient fallback and moved from run to run: the worst S11 at ss_hot read
   -8.11 dB in one sign-off run and -7.83 dB in the next. scripts/core_netlist.tcl
   now leaves out every capacitor on a node that no device and no port
   reaches, about 60 fF, and no bench falls back to a transient operating
   point.

Substrate node of the extraction
   Magic names the substrate node of the whole core VSSP, the first isolated
   substrate it meets, so the wiring capacitance of lna_core and the core pair
   to the substrate (116 fF at d, 65 fF at g) lands on VSSP. VSSP reaches VSS
   through its 2.6 ohm leg, which is far below the reactance of those
   capacitors at 2 GHz, so the RF rows see them as grounded.

Diode units in Magic's netlist
   With `ext2spice scale off` Magic writes a diode's perimeter in pm and its
   area in pm2 (perim=1.73e+07 for 17.3 um). scripts/core_netlist.tcl
   converts them to um and um2, and refuses values that are already small.

Net selection over the isolated substrate
   `select net` at a point of the pad pair's IO bar selected its VSS net,
   because the isosub layer lies under every point of the pair and is taken
   first. scripts/extract_core.tcl erases isosub in a flattened copy before it
   selects the nets of the legs. The extraction itself keeps the pairs
   isolated.

Input match of the drawn core
   The drawn core adds about 125 fF of IO wiring at the pad, 76 fF at the
   core node, 290 fF at the cascode node d and 89 fF at the gate. With the
   first cut's Rf of 500 ohm and a line of 58 ps the worst S11 read -8.1 dB
   (ss_hot and ff_hot) and S11 at 2 GHz -16.0 dB at tt, with 37 ohm seen at
   2 GHz. Three sets were run at every corner against the -10 dB budget and
   the -20 dB centring row: Rf 395 ohm, 9 fF across it and a 50 ps line read
   -10.19 dB worst (ss_hot) with the noise figure at 5.54 dB (ff_hot, over the
   limit); Rf 420 ohm with M1 at 100 fingers, 9 fF and 50 ps read -20.2 dB at
   2 GHz at tt but -7.81 dB at ss_hot, over the -8 dB limit, once the
   operating point was solved without the transient fallback; no capacitor
   and a 46 ps line read -7.62 dB there. The kept set, 20 fF across Rf and a
   44 ps line, reads -8.34 dB worst (ss_hot) and -17.2 dB at 2 GHz at tt. The
   budget and the centring row stay open in signoff/pending.

Noise figure of the drawn core
   With Rf at 395 ohm the extracted core read 5.54 dB at ff and 85 C, over the
   5 dB limit. At that corner M1 gave 31 % of the output noise, the source
   28 %, Rf 12 %, the reuse device 6 %, the buffer 8 % and the gate resistance
   4 %. Three attempts were run: Rf of 420 and 450 ohm read 5.44 and 5.34 dB;
   M1 at 90 fingers and the reuse device at 46 read 4.97 dB with Rf of 450 ohm
   and 5.03 dB with 420 ohm; M1 at 100 fingers and the reuse device at 52,
   kept, read 4.94 dB with Rf of 420 ohm and 9 fF across it, at 22.9 mW. With
   20 fF across Rf, kept for the input match, the sign-off run reads 4.996 dB
   there, 4 mdB inside the limit. The 4.5 dB budget stays open.

Low-range gain over mismatch
   The low range spreads 4.97 dB over the corners (-2.52 dB at ff_hot to
   2.45 dB at ss_cold, extracted), and mismatch adds up to 0.6 dB at ss_cold
   and 1.1 dB at ff_hot over 30 seeds. Three settings of Rp were run with
   mismatch: 205 ohm with M1 at 70 fingers read 3.02 dB at ss_cold and
   -4.01 dB at ff_hot; 140 ohm with M1 at 100 fingers, kept, 3.08 and
   -3.56 dB (3.07 and -3.58 dB with the final input match); 155 ohm 3.64 dB at ss_cold, with the plain row missed at 3.01 dB.
   The total spread of 6.6 dB does not fit the 6 dB window, so the two
   mismatch rows stand as out of reach in signoff/pending.

Pad node capacitance
   The first drawn pad pair put 140 fF of wiring on the IO node, 37 fF of it
   from metal2 over the tap stripes. That metal2 was dropped and the stripes
   shortened to 8 um (115 fF), and the wider taps of the final pair bring it
   to 125 fF, so the pad node holds about 395 fF against the 350 fF budget.
   The pad and the pair's junctions at their DC bias hold 271 fF alone, and
   the junctions are set by the 100 um perimeter that each pad diode needs
   for the zap current, which leaves 79 fF for wiring, less than any of the
   three layouts reached. The budget stays open as out of reach.

Drawn trigger
   The clamp's wiring adds about 0.5 pF on the trigger node, which raised the
   extracted time constant to 1.45 us. The resistor was shortened to an
   extracted l of 150.425 um, giving 1.38 us at tt and 1.06 us at ff_cold
   (extracted clamp alone).

Model bin of the driver
   The driver PMOS written as one w=1600 nf=160 device has no model bin
   (the pfet_01v8_hvt bins stop at 1010 um of total width), so the clamp's
   schematic did not simulate alone. It is written as two w=800 nf=80 lines.

Corner crossings
   `make crossings` ran sparam, noise, clamp, power and system once on the
   extracted core at ss, -40 C and 1.98 V; ff, 85 C and 1.62 V; ss with res
   and cap low at 1.62 V and 85 C; and ff with res and cap high at 1.98 V and
   -40 C. The ESD decks are unpowered and were not run there. The figures:

   .. list-table::
      :header-rows: 1

      * - crossing
        - S11 hi / lo (dB)
        - S21 hi / lo (dB)
        - NF (dB)
        - power (mW)
        - clamp ramp (uA)
      * - ss, -40 C, 1.98 V
        - -11.19 / -10.31
        - 16.81 / 3.11
        - 2.86
        - 26.2
        - 6.1
      * - ff, 85 C, 1.62 V
        - -7.09 / -8.66
        - 9.56 / -4.58
        - 5.75
        - 18.1
        - 3.6
      * - ss, res and cap low
        - -9.44 / -9.82
        - 12.42 / -0.99
        - 5.06
        - 20.9
        - 3.7
      * - ff, res and cap high
        - -9.09 / -10.97
        - 15.70 / 2.12
        - 2.83
        - 25.2
        - 5.1

   The run is of the final commit's extraction. The transient gains follow
   S21 within 0.08 dB and settling stays under 0.94 us. The misses (S11, the low-range gain and NF at ff, 85 C and
   1.62 V; the low-range gain at ss, -40 C and 1.98 V; NF at ss with the
   passives low) were then taken up in the notes below. The power row is
   judged at tt only.

Supply dependence of the cascode bias
   At ss, -40 C and 1.98 V the low range read 3.11 dB against 2.43 dB at
   ss_cold. The higher supply lifted VCAS from 1.19 to 1.32 V, because the
   10 um PMOS copy in the bias left triode, and M1's drain and current rose
   with it. At ff, 85 C and 1.62 V the same copy ran 29 % short and VCAS fell
   to 1.07 V, which cost 2.05 dB of low-range gain, 0.75 dB of NF and the
   input match. At ss with the passives low NF read 5.06 dB, with the
   cascode source resistor 14 % low and M1's drain at 0.23 V. Each change
   below was run at the crossings (`signoff sim benches/design.toml sparam
   noise`) and at the five sign-off corners (`signoff sim
   signoff/cavrin.toml sparam noise`, with power at tt), extracted core:

   .. list-table::
      :header-rows: 1

      * - change
        - ff, 85 C, 1.62 V: S11 hi / S21 lo / NF (dB)
        - ss, -40 C, 1.98 V: S21 lo (dB)
        - ss, passives low: NF (dB)
        - sign-off corners
      * - none
        - -7.09 / -4.58 / 5.75
        - 3.11
        - 5.06
        - NF 4.996 (ff_hot), S11 hi -8.34 (ss_hot)
      * - bias PMOS at 40 um
        - -7.37 / -4.20 / 5.58
        - 3.12
        - 4.98
        - met, NF 4.85 (ff_hot)
      * - NMOS cascode on the bias copy, with a start-up resistor
        - -6.11 / -6.19 / 6.49
        - 2.91
        - 5.26
        - S11 hi -7.14, S21 lo -4.14, NF 5.63 (ff_hot), missed
      * - Rp at 230 ohm
        - -7.13 / -1.88 / 5.76
        - 5.78
        - 5.07
        - S21 lo 5.03 (ss_cold), missed
      * - Rp at 132 ohm
        - -7.08 / -4.85 / 5.75
        - 2.83
        - 5.06
        - met, S21 lo -2.81 (ff_hot)
      * - cascode source resistor at 5.4 kohm
        - -7.32 / -4.26 / 5.61
        - 3.21
        - 4.92
        - met, NF 4.87 (ff_hot)
      * - bias PMOS at 40 um and Rp at 132 ohm, kept
        - -7.37 / -4.47 / 5.58
        - 2.85
        - 4.97
        - met, NF 4.85 (ff_hot), S11 hi -8.44 (ss_hot)

   `make crossings` on the kept design read, at the four crossings (ss,
   -40 C, 1.98 V; ff, 85 C, 1.62 V; ss with the passives low; ff with the
   passives high): S11 hi -11.24, -7.37, -9.83 and -9.24 dB; S21 hi 16.83,
   9.88, 12.67 and 15.78 dB; S21 lo 2.85, -4.47, -1.11 and 1.98 dB; NF 2.85,
   5.58, 4.97 and 2.78 dB; power 26.3, 19.0, 21.1 and 25.9 mW (the power row
   is judged at tt); the transient gains within 0.07 dB of S21 and settling
   under 0.94 us.

   The kept pair mends the two ss crossings and widens the NF and S11
   margins at the sign-off corners. Over 30 mismatch samples it read 0.92 to
   2.80 dB at ss_cold and -3.43 to -1.86 dB at ff_hot in the low range, and
   the system bench 14.45 and 0.27 dB at tt, so the mismatch row at ss_cold
   is now met and the one at ff_hot misses by 0.43 dB. Without the start-up resistor
   the cascoded bias copy settled at zero current. At ff, 85 C and 1.62 V
   the low range spans 7.3 dB to the ss, -40 C, 1.98 V crossing against a
   6 dB window, so no value of Rp serves both, and S11 and NF moved by at
   most 0.3 dB with any change tried. That crossing stays listed as out of
   reach; a reference for VCAS that does not follow the supply, or a longer
   M1 in the drawn core, was not tried.

Power budget
   The plan's 20 mW budget at tt was run three times against the
   22.9 mW of the first drawn core (same runs as above): the follower and its
   sink at 42 fingers read 21.5 mW with NF 5.02 dB at ff_hot; a resistor from
   VDD to the reuse gate, which cut the reuse current by 1 mA, read 22.7 mW,
   because RL took 0.79 mA of it, with S11 hi -7.74 dB at ss_hot; and 13 uA
   taken from the reference diode read 19.6 mW with NF 5.29 dB and the low
   range at -3.50 dB (ff_hot). The power that the noise figure needs at
   ff_hot sits above the budget, so it stays open as out of reach; the
   25 mW limit is met.

Real-number model
-----------------

The runs named here are `signoff sim signoff/cavrin.toml model` on the
extracted core. The model bench simulates the protection, the amplifier and
the buffer each alone (benches/model), writes the model's parameters and
compares the model's S21 with an AC run of the whole IP on transistors.

Supply coupling between the buffer and the amplifier
   The first model composed S21 from the blocks' impedances and gains alone.
   It read 0.245 dB under the transistors in the high range at tt (14.152
   against 14.396 dB) and S11 at 2 GHz 3 dB better (-20.2 against -17.2 dB),
   and up to 0.30 dB under at ss_cold in a run of the five corners on an
   extraction one layout commit old. With the package shorted (0.2 ohm and
   1 nH made 1 uohm and 1 fH) in the amplifier deck and in the whole IP, the
   composed S21 came within 0.04 dB and S11 within 0.1 dB (-19.95 against
   -19.84 dB) at tt. The buffer's signal current returns through the package
   that the amplifier's supply shares, and the reuse PMOS and RL carry the
   supply's swing into the amplifier. The buffer deck now reads the signal
   current the buffer draws from VDD, the amplifier deck the output and input
   voltages for a current into VDD, and the model closes that loop. The
   high-range error is 0.062 dB at worst (ff_cold) and the low range 0.026 dB
   (ss_hot), with S11 at 2 GHz within 0.72 dB and the noise figure within
   0.013 dB.

   The same run bears on the S11 row at 2 GHz: with the package shorted the
   whole IP reads -19.84 dB at tt, so the shared supply costs 2.6 dB of the
   centring, and even a perfect supply would leave the row just short of
   -20 dB.

Operating point of a stale extraction
   Comparing the model bench's AC run of the whole IP with the sparam bench
   showed S21 at 14.36 against 14.40 dB at tt. The sparam run had used an
   extraction made before the last lna_core layout commit, which kept
   capacitors on floating metal4 pieces; ngspice found no DC operating point
   and fell back to a transient one, which left the supply current 1.5 %
   high. `make extract` rebuilt it and both benches read 14.396 dB. The model
   bench now fails when ngspice falls back to a transient operating point,
   and its buffer noise deck gives each input a 1 Gohm noiseless DC path,
   which the source's series capacitor had left floating.

Range select slip and the model
   The fault range_select (tests/faults/range_select.patch) wires the second
   inverter of range_buf to GAIN_HI. On a copy with the patch applied,
   `signoff sim signoff/cavrin.toml sparam model --corner tt` read gain_lo_db
   -7.48 dB and gain_hi_db 8.75 dB, and the model bench's model_gain_lo_db
   -7.47 dB and model_gain_hi_db 8.79 dB, against 0.48 and 14.35 dB from the
   model bench on the design. The model follows the slip within 0.05 dB,
   because its amplifier deck runs the patched range buffer, and sparam's
   gain_lo row catches it.

Linearity
---------

Input compression
   benches/linearity.sp drives the whole IP from 50 ohm with a 2 GHz tone
   into a 50 ohm load, one transient for each available power and range, and
   scripts/linearity.tcl takes the fundamental of the source and of the
   output over the last 40 whole cycles of each run. The gain is the output
   amplitude over the incident wave, and the input 1 dB compression point is
   interpolated in dB between the two powers around the first fall of 1 dB
   below the gain at -40 dBm. `make linearity` (`signoff sim
   benches/design.toml linearity --corner tt --samples 0`) gave on the
   extracted core at tt:

   .. list-table::
      :header-rows: 1

      * - range
        - gain at -40 dBm (dB)
        - input P1dB (dBm)
      * - high
        - 14.480
        - -17.28
      * - low
        - 0.292
        - -13.02

   The run made 22 transients (11 powers from -40 to -12 dBm in each range),
   which took 429 s of CPU in the first run, made before the bias mirror
   change (-17.39 and -13.29 dBm then). The gains at -40 dBm lie 0.02 and
   0.001 dB from S21 of the sign-off run. The
   low range reaches its compression point with about 10 dB less output than
   the high range (-13.7 against -3.8 dBm), which points to a limit ahead of
   the buffer; that was not traced further.

   On commit a03a506 `make linearity` reads -16.89 dBm in the high range and
   -12.57 dBm in the low range (extracted, tt), at gains of 12.893 and 0.475 dB
   at -40 dBm. The datasheet gives these. The model's defaults still carry
   -16.17 and -12.73 dBm from the run on the design with the package.

Tone start-up and step
   Each run starts from the operating point, and only the 41 cycles after
   800 ns are kept. A large tone shifts the gate, cascode and buffer biases,
   which settle with time constants of up to about 250 ns, and a 150 ns start
   read the high range 0.2 dB low at -12 dBm. Against a 1600 ns start at
   -12 dBm (the same deck with the start changed, run directly under ngspice,
   extracted, tt) the 800 ns start reads 0.019 dB high in the high range and
   0.006 dB high in the low range. The step is held to 10 ps. At -30 dBm,
   steps of 2.5, 5 and 10 ps with trapezoidal and Gear integration read the
   high range between 14.33 and 14.36 dB. The high range is already 0.04 dB
   into compression at -30 dBm, so the small-signal point is -40 dBm, where
   5 ps steps read 14.401 dB against 14.396 dB from an AC run of the same
   netlist.

Diode sidewall charge in the transient
   Above about -11 dBm the transient stops with a time step too small at the
   pad or core node. There the pw2nd diodes pass 0.1 V of forward bias (fc
   times php of the kit's model), beyond which ngspice's diode model, as read
   in its source, computes the sidewall charge with the bottom junction's
   constant in place of the sidewall's. The charge steps by about 0.2 fC a
   diode (0.62 fF times 0.32 V), which a voltage ramp across one diode shows
   as a single current spike. Relaxed tolerances, Gear integration and steps
   from 2.5 to 20 ps did not carry the run past it, so the powers stop at
   -12 dBm, where the diodes see at most 0.08 V at tt. The compression points
   lie below that, so the figures stand.

Bias and amplifier over the range
---------------------------------

The grid runs named here are `signoff sim signoff/cavrin.toml sparam noise
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at temp=-40,27,85 --at
vdd=1.62,1.8,1.98 --samples 0` on the extracted core, with bias, outbuf and
range_buf as schematics and the VSS package (0.25 nH) in the benches. Grid
points are written as process, passives, temperature and supply (ff, res low,
85 C, 1.62 V). Operating points come from the schematic with the sparam
bench's sources. The perturbation and noise runs are the sparam and noise
decks of a grid run at one point, run again under ngspice with one change.

Operating point of the kept design
   At low supply on fast silicon the kept bias let M1's drain follow VDD, and
   M1 at 0.15 um carries a current that follows its drain through DIBL. The
   loop gain below is G RL with G = (gm1 + gmp) gm2 / (gm2 + gds1 + gdsp),
   high range, schematic:

   .. list-table::
      :header-rows: 1

      * - grid point
        - design
        - VCAS (V)
        - M1 drain (V)
        - M1 Vds - Vdsat (mV)
        - out (V)
        - M1 (mA)
        - G RL
        - gm1/gds1
      * - ff, res low, 85 C, 1.62 V
        - kept
        - 1.120
        - 0.323
        - 203
        - 1.078
        - 5.80
        - 13.1
        - 6.5
      * -
        - now
        - 1.254
        - 0.371
        - 235
        - 0.841
        - 8.51
        - 15.6
        - 6.7
      * - ff, res high, 85 C, 1.62 V
        - kept
        - 1.220
        - 0.375
        - 256
        - 0.837
        - 6.31
        - 18.4
        - 6.9
      * -
        - now
        - 1.267
        - 0.399
        - 277
        - 0.797
        - 6.89
        - 18.6
        - 7.1
      * - ss, res high, 85 C, 1.62 V
        - kept
        - 1.238
        - 0.295
        - 161
        - 0.626
        - 7.75
        - 26.0
        - 15.4
      * -
        - now
        - 1.373
        - 0.414
        - 287
        - 0.708
        - 7.15
        - 24.9
        - 21.2
      * - ss, res high, -40 C, 1.98 V
        - kept
        - 1.298
        - 0.343
        - 249
        - 1.116
        - 7.38
        - 30.5
        - 18.8
      * -
        - now
        - 1.299
        - 0.364
        - 277
        - 1.301
        - 6.12
        - 26.4
        - 20.0
      * - tt, 27 C, 1.8 V
        - kept
        - 1.208
        - 0.326
        - 217
        - 1.063
        - 6.99
        - 22.8
        - 13.4
      * -
        - now
        - 1.287
        - 0.385
        - 277
        - 1.044
        - 7.36
        - 22.7
        - 14.4

   In the kept design M1's current rose 27 % from 1.62 to 1.98 V at ff, res
   low, 85 C, and the kept design's output sat at 0.626 V at ss, res high,
   85 C, 1.62 V, under the 0.7 V budget.

Shares of the low range's spread
   Each element was moved by 1 % at the two ends of the low range over the
   grid: an ideal series piece of 1 % of the kit resistor's value for RL, Rf
   and Rp, an AC-only controlled source of 1 % of gm (or of gds) for M1, Mp,
   M2 and the follower, 1 % more M3 width for the steering ratio, and a DC
   source of 1 % of VCAS in series with it. A share is the mean sensitivity
   at the two ends times the element's own change between them, over the
   spread. VCAS acts through M1's current, so its part overlaps M1's, and the
   parts add to more or less than the spread where elements move together.

   .. list-table::
      :header-rows: 1

      * - element
        - kept design: ff, res low, 85 C, 1.62 V (-4.12 dB) to ss, res high, -40 C, 1.98 V (2.67 dB), 6.79 dB
        - now: ff, res low, 85 C, 1.62 V (-2.15 dB) to ss, res high, 27 C, 1.98 V (2.11 dB), 4.26 dB
      * - M1 gm
        - 2.41 dB (gm1 70 to 107 mS)
        - -0.04 dB (93 and 92 mS)
      * - Mp gm
        - 0.37 dB
        - -0.05 dB
      * - RL
        - 0.27 dB
        - 0.27 dB
      * - Rf
        - 0.61 dB
        - 0.62 dB
      * - Rp
        - 1.50 dB
        - 1.38 dB
      * - steering ratio
        - 0.14 dB
        - 0.55 dB
      * - VCAS
        - 0.60 dB (1.12 to 1.30 V)
        - 0.06 dB
      * - buffer (follower gm)
        - 0.67 dB
        - -0.39 dB
      * - M2 gm
        - 1.28 dB
        - -0.45 dB
      * - M1 gds
        - 0.68 dB
        - 1.03 dB
      * - sum of parts
        - 8.55 dB
        - 2.97 dB

   The kept design's spread came mostly from M1's gm, which the bias let rise
   by 42 % between the ends, and from the poly through Rp and Rf. With the
   constant-gm bias M1's gm is the same at both ends, and what is left is the
   poly through Rp, Rf and RL (the matched gain goes as Rf/Rs and cannot be
   held by gm), the output conductance of M1 on fast silicon (DIBL) and the
   steering ratio.

Constant-gm bias with replica references
   bias is now an NMOS loop fed by IBIAS: the input diode (5/0.5 um) carries
   IBIAS and a fifth of the loop current, four units degenerated by a
   res_high_po of 1.3 kohm set the loop current, and a PMOS diode of
   800/1 um returns it. The loop current falls as the poly's sheet rises and
   rises with temperature, from 86 uA (ff, res high, -40 C) to 135 uA (ss,
   res low, 85 C) at 1.62 V, 107 uA at tt. Two copies feed three M1 units
   cascoded at the M2 density (the replica of M1 and M2 whose gate is
   NBIAS), so M1 runs at the replica's density at any drain voltage, and two
   more feed VCAS: two M2 units over 1.9 kohm of res_high_po. The drop is the
   loop current times a resistor of the same kind as the one that sets it, so
   M1's drain sits at 0.30 to 0.41 V at every 1.62 V grid point, 0.21 V or
   more above its Vdsat. From 1.62 to 1.98 V at ff, res low, 85 C its drain
   moves from 0.37 to 0.43 V and its current rises 9 % (27 % before). The buffer's gate stack takes its sink replica's
   gate from NBIAS, so BBIAS sits at 1.13 to 1.36 V and its PMOS copy
   stays saturated. The loop gain at zero current is 4 x 0.2, under one, so the
   loop has no state of its own. With IBIAS at zero the operating point draws
   at most 0.21 uA from the supply (ff, 85 C, 1.98 V), and the system bench,
   whose reference rises with the supply, starts at every corner (gains 10.78
   to 13.67 dB and -1.24 to 1.62 dB, settling within 0.92 us). The lna
   passives changed with it: Rf 410 ohm, Rp 150 ohm and RL 238 ohm.

Attempts on the three missed rows
   The first grid run with the VSS package read S11 hi -7.86 dB (ff, res
   high, 85 C, 1.62 V), the low range -4.12 to 2.67 dB and NF 5.53 dB (both
   at ff, res low, 85 C, 1.62 V), mu 0.844. Three circuits were run over the
   grid:

   .. list-table::
      :header-rows: 1

      * - circuit
        - S11 hi (dB)
        - low range (dB)
        - NF (dB)
        - high range (dB)
        - mu
        - other
      * - degenerated mirror without the loop copy, cascoded M1 replica, VCAS as now
        - -7.24
        - -3.12 to 1.33
        - 5.20
        - 9.90
        - 0.761
        - the loop current rose only 20 % from res high to res low
      * - full loop (IBIAS as the start-up path), 160/1 um PMOS, Rp 147 ohm
        - -8.03
        - -1.66 to 2.36
        - 4.84
        - 10.32
        - 0.698
        - out 0.642 V, M2 57 mV and the VCAS copy 46 mV at ss, res low, 85 C, 1.62 V; with IBIAS at zero the loop held 4.3 mA in M1 at ff, res low, 85 C, 1.98 V
      * - a fifth of the loop fed back, 800/1 um PMOS, buffer stack on NBIAS, Rf 410, Rp 150, RL 238 ohm (kept)
        - -8.06
        - -2.15 to 2.11
        - 4.96
        - 9.77
        - 0.777
        - power 22.3 mW at tt; every headroom row met

   Values of one element tried on the way (Rp 132 to 160 ohm, Cx 10 to
   50 fF, Rf 400 to 422 ohm, the VCAS resistor at 1.4 kohm, PMOS of 160 to
   800 um, half the loop fed back) moved S11 hi at ff, res high, 85 C, 1.62 V
   and NF at ff, res low, 85 C, 1.62 V in opposite directions by 0.1 to
   0.3 dB, and more current at 85 C takes the output below 0.7 V on slow
   silicon. Two other circuits were dropped after operating-point runs: a
   loop at L = 0.15 um let M1's current rise from 6.8 to 8.6 mA with the
   supply at ff, res low, 85 C, and an uncascoded M1 replica fed at 70 % of
   its diode's density put M1's drain at 0.25 V on slow and 0.44 V on fast
   silicon, with the VCAS copy at 143 mV at ff, 85 C, 1.62 V.

Noise at the worst point
   Contributions to the output noise at 2 GHz, ff, res low, 85 C, 1.62 V, from
   ngspice's integrated noise over 10 MHz on the noise deck of the grid run:

   .. list-table::
      :header-rows: 1

      * - source
        - kept design (NF 5.53 dB)
        - now (NF 4.96 dB)
      * - source resistor
        - 28.0 %
        - 31.9 %
      * - M1
        - 30.9 %
        - 28.4 %
      * - Rf
        - 9.6 %
        - 10.1 %
      * - buffer
        - 8.9 %
        - 8.3 %
      * - Mp
        - 5.8 %
        - 5.0 %
      * - M2
        - 5.6 %
        - 4.9 %
      * - gate resistance
        - 2.8 %
        - 3.3 %
      * - RL
        - 3.0 %
        - 2.2 %
      * - line and bus legs
        - 2.4 %
        - 2.7 %
      * - bias network (RB, Rfb, Rdc, Rbp, bias block)
        - 2.6 %
        - 3.0 %

Range switch at zero drain voltage
   In the high range Msw is off with its drain and source both held at VSS
   through Rf, Rp and Rfb, so its Vds is a residue of 1e-17 V whose sign
   follows rounding. The kit's model then takes one of two source and drain
   assignments, and the two give different capacitance at F and P: S11 hi at
   ff, res high, 85 C, 1.62 V read -8.03 or -7.77 dB, and 0.67 dB apart at ss,
   res high, 85 C, 1.98 V, with any 0.1 mV change of the supply or a 1 Gohm
   resistor from VDD to F or to P deciding which. Every grid point of the
   kept circuit was run both ways (the sparam deck with 1 Gohm from VDD to F,
   then to P). The worst of the two is the grid run's figure to within
   0.011 dB: S11 hi -8.056 dB, S11 lo -8.473 dB, the high range 9.768 dB, the
   low range -2.162 to 2.106 dB and mu 0.777. Figures are taken at the worse
   assignment here.

Mismatch at the worst low-range points
   `signoff sim signoff/cavrin.toml sparam --samples 30` at ff, res low,
   85 C, 1.62 V read the low range -2.57 to -1.79 dB (the high range 9.45 to
   10.07 dB), and at ss, res high, 27 C, 1.98 V 1.43 to 2.53 dB, inside
   -3 to +3 dB.

What stays open
   The rows over the grid are met with little margin: S11 hi -8.056 dB
   against -8, NF 4.961 dB against 5. The budgets of -8.5 dB for S11, 4.8 dB
   for NF, 10 dB for the high range and -2.0 to 2.35 dB for the low range
   (read -2.15 to 2.11 dB) are missed, and the buffer reads -5.03 dB at tt
   against its -5 dB budget with its sink at 3.9 mA (4.8 mA before). The
   least mu fell from 0.844 to 0.777 at ff, res low, -40 C, 1.98 V, where
   M1 now carries 7.7 mA against 6.0 mA, and from 0.678 to 0.616 there with
   lvss at 0.5 nH (0.940 to 0.998 at tt), because the bias spends more
   current at res low.


Package and stability
---------------------

Every powered bench feeds VSS through 0.05 ohm and lvss and, since the change
below, the buffer's own ground pin VSSO through 0.05 ohm and lvsso, both
0.25 nH by default. Unless a note says otherwise, the figures come from
`signoff sim signoff/cavrin.toml sparam` on the extracted core with the rest
of the IP from schematics. The loop analysis used the decks that those runs
wrote, run again under ngspice in build/ with one element changed.

Ground return through the amplifier's source
   With RFOUT's load at board ground, the follower's signal current came back
   through lvss, the amplifier's decoupling and VDD. Before the change the high
   range read mu 0.844 at 6.1 GHz at ff, res low, -40 C, 1.98 V with 0.25 nH
   and 0.678 at 5.7 GHz with 0.5 nH, and mu_hi missed at 6 of the 45 grid
   points. S12 at 6 GHz rose from -54 dB with lvss at 0 to -18 dB with
   0.25 nH, so the loop was the common ground lead and not the amplifier's
   own feedback. Referring either port to the die's VSS instead of board ground
   brought mu back to 1.11 (limited at 0.1 GHz). With RFOUT driven from its
   port at ff, res low, -40 C, 1.98 V, lvss carried 0.92, 0.82 and 0.87 of the
   current into RFOUT at 2, 4 and 6 GHz. At ff, res high, -40 C, 1.98 V the
   die's VSS moved by 0.14 of the RFOUT voltage at 2 GHz and 0.83 at 4 GHz,
   where the swing peaked. That swing reaches M1 at two
   nodes: its source is VSS itself, and its gate is held by the source at board
   ground through the protection, whose shunt diodes, pad and line sections
   return to VSS. At 4 GHz the gate-source voltage was 0.25 of the RFOUT
   voltage.

On-die decoupling at the buffer
   20 pF from VDD to VSS beside the follower left mu at 0.845. The load current
   still has to return through a ground bond, and decoupling only shortens the
   path on the die.

Gate stopper alone
   A larger gate resistor makes the follower's output impedance rise above the
   band and rolls the buffer off there. At ff, res low, -40 C, 1.98 V with
   0.25 nH, 100 ohm gave mu 1.063 and 200 ohm held the 0.1 GHz limit. With 0.5 nH a second minimum appeared near
   3.6 GHz, inside the reach of the amplifier's gain: 200 ohm read 1.000 there,
   and 300 ohm read 0.951 at ff, res high, -40 C, 1.98 V over the grid while
   costing 1.1 dB of S21 at 2 GHz. 400 ohm held 0.5 nH at ff, res low, -40 C,
   1.98 V for 2 dB of gain.

Undamped decoupling to VSSO
   A separate ground pin VSSO for the sink, with 20 pF from VDD to VSSO, halves
   the current in lvss when both bonds are equal, because the die's VDD is held
   to both grounds. With 0.25 nH the capacitor resonated with the VSSO bond near
   2.25 GHz, and at ff, res high, -40 C, 1.98 V S11 at 2 GHz moved from -37.6 to
   -9.2 dB. Feeding the follower's drain from VDD through 20 to 60 ohm, with the
   decoupling to VSSO only, cut S12 at 2 GHz to -47 dB but read mu 0.51 to 0.56
   at 6 GHz with 0.5 nH. The drain then rides on VSSO, and the follower's
   gate-drain capacitance most likely carries that swing into the amplifier's
   output; this was not traced further.

Kept design
   The sink's source and its gate capacitors are on VSSO, 40 pF in series with
   2 ohm runs from VDD to VSSO, and the gate stopper is 100 ohm. The damping
   resistor is near the characteristic impedance of the capacitor with the
   VSSO bond, whose resonance falls from 2.5 to 1.1 GHz as the bond goes from
   0.1 to 0.5 nH. The MIM bottom plates of the buffer (14 aF/um2 to
   substrate) are now in outbuf, as in lna. Over the grid the high and low
   ranges read mu 1.110 and 1.111 (ff, res low, -40 C, 1.98 V, at 0.1 GHz) in
   the default package, and 1.033 (ff, res high, -40 C, 1.98 V, at 3.45 GHz)
   and 1.111 with 0.5 nH on both ground pins. The whole grid was also run with
   both bonds at 0, 0.1 and 0.4 nH, where the least mu was 1.110 and 1.111 in
   the two ranges. With lvss and lvsso equal, at -40 C and 1.98 V:

   .. list-table::
      :header-rows: 1

      * - lvss and lvsso (nH)
        - tt, mu high / low
        - ff, res high, mu high / low
        - ff, res low, mu high / low
      * - 0
        - 1.160 / 1.162
        - 1.155 / 1.158
        - 1.110 / 1.111
      * - 0.1
        - 1.160 / 1.162
        - 1.155 / 1.158
        - 1.110 / 1.111
      * - 0.25
        - 1.160 / 1.162
        - 1.155 / 1.158
        - 1.110 / 1.111
      * - 0.4
        - 1.160 / 1.162
        - 1.117 / 1.158
        - 1.110 / 1.111
      * - 0.5
        - 1.140 / 1.162
        - 1.033 / 1.158
        - 1.110 / 1.111

   The values of 1.160 at tt, 1.155 at ff, res high and 1.110 at ff, res low
   lie at 0.1 GHz, where the feedback capacitors set mu, and so does every
   low-range value. Above 1 GHz the least high-range mu
   with 0.5 nH is 1.140 (3.5 GHz), 1.033 (3.45 GHz) and 1.152 (5.7 GHz) in the
   three columns. The sparam bench now also prints the worst S12 from 0.5 to
   3 GHz, which reads -29.1 dB (high range) and -29.6 dB (low range) at tt in
   the default package.

Unequal bonds
   The return is shared between the two bonds, so mu depends on both. At
   -40 C and 1.98 V at tt and both ff corners, mu stayed above 1 for every pair
   run with both bonds from 0.1 to 0.5 nH (VSS at 0.1, 0.25, 0.4 and 0.5 nH
   against VSSO from 0.1 to 0.5 nH, 18 pairs), the least being 1.033 with
   0.5 nH on both and 1.073 with 0.5 nH on VSS and 0.1 nH on VSSO, both at ff,
   res high. It missed with VSSO at 0 and 0.25 or 0.5 nH on VSS (0.893 and 0.712 at ff, res high), where the
   decoupling ties the die's VDD to board ground and the amplifier's own loop
   then crosses lvss, and with 0.5 nH on VSS and 0.75 or 1 nH on VSSO (0.967
   and 0.928), where most of the return goes back through lvss. The VSSO bond
   must therefore lie within the same 0.1 to 0.5 nH range as the VSS bonds.

   That range holds mu only. With 0.5 nH on VSS and 0.1 nH on VSSO at 85 C
   and 1.62 V (`signoff sim signoff/cavrin.toml sparam --corner ff_hot,ff_cold
   --samples 0 --at temp=85 --at vdd=1.62 --at lvss=0.5n --at lvsso=0.1n` on
   commit a03a506, extracted core) the low-range S21 reads -3.18 dB at ff,
   res and cap low, below the -3 dB limit, and the high-range S11 -6.79 dB at
   ff, res and cap high. With 0.25 nH on both the spec run of the same commit
   reads -2.44 and -7.35 dB there. The long
   VSS bond degenerates M1, while the short VSSO bond sets how much of the
   buffer's signal current returns under M1. The datasheet's rows are given
   for 0.25 nH on each ground.

Cost of the cure in the band
   Against the same grid before the change (extracted core, default package)
   the worst points moved as follows: high-range S11 from -7.86 to -6.55 dB
   (ff, res high, 85 C, 1.62 V), low-range S11 from -8.43 to -8.16 dB, high-range
   S21 from 9.18 to 9.01 dB and low-range S21 from -4.12 to -4.88 dB (ff, res
   low, 85 C, 1.62 V), and NF from 5.53 to 6.00 dB (same point, noise bench).
   The NF rises by 0.35 to 0.47 dB at every 85 C point. At that point the gate
   stopper alone raised the NF by 0.31 dB, and the change of return with the
   bottom plates alone by 0.17 dB. The amplifier was matched with the buffer's return
   in lvss, which acted as feedback from the output; at tt the high-range S11
   moved from -12.87 to -10.67 dB, S11 at 2 GHz from -30.1 to -20.7 dB and the
   low-range S21 from 0.28 to -0.32 dB.
   The transient gain of the low range follows (function_lo read -3.02 dB at
   ff_hot in `signoff run signoff/cavrin.toml --only spec`).

Bond wire in series with RFIN
   `signoff sim benches/design.toml bond --corner tt --at lbond=0,0.5n,1n`
   runs the sparam bench with an inductor between port 1 and RFIN
   (benches/bond.sp). At tt, extracted core:

   .. list-table::
      :header-rows: 1

      * - bond (nH)
        - worst S11, 0.5 to 3 GHz, high / low (dB)
        - S11 at 2 GHz, high / low (dB)
      * - 0
        - -10.67 / -10.85
        - -20.72 / -17.75
      * - 0.5
        - -8.60 / -8.83
        - -23.73 / -15.24
      * - 1
        - -6.95 / -7.16
        - -20.53 / -12.87

Model bench with the package
   The chain deck and the amplifier deck now have the package on VDD, VSS and
   VSSO as the sparam bench has, with the bias current from board ground. With
   the protection's Thevenin equivalent referred to board ground the model read
   the high range 0.61 dB under the transistors at tt, and referred to the die's
   VSS 0.60 dB over, because the protection carries VSS's swing to the input
   with its own transfer. The amplifier deck now feeds its input through two
   branches computed from the protection's output impedance zp and transfer hp,
   zp/hp in series from a source at board ground and zp/(1 - hp) to VSS, which
   give both, and reads its voltages against VSS. It also holds a copy of the
   buffer with its input at board ground, for the buffer's decoupling to VSSO
   and its response to the rails. `signoff sim signoff/cavrin.toml model
   --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` then read the model
   within 0.334 dB (high range, ff_cold) and 0.342 dB (low range, ff_hot) of
   the transistors. The model's defaults are that run at tt, with the
   compression points of `make linearity` on the same design (extracted, tt):
   -16.17 dBm in the high range and -12.73 dBm in the low range, at gains of
   13.35 and -0.32 dB at -40 dBm.


Clamp and ESD path over the range
---------------------------------

The runs named here are `signoff sim signoff/cavrin.toml` of single benches on the
extracted core (build/extract/cavrin_core.spice) unless the schematic is named. The ESD
figures are from every corner at -40 and 85 C, and the clamp figures from the 45-point
grid.

Driver on the supply ramp
   The single 1600 um hvt inverter took the trigger directly, and at ff with res and cap
   high, 85 C and 1.98 V the trigger's lag of about 0.35 V left it partly on: the grid
   run drew 247.5 uA during the 10 us ramp against the 10 uA limit. The driver is now
   three inverters. The first stage (60 um hvt pmos, 60 um low-vt nmos) is the only one
   that sees the lag, the second (20 um pmos, 400 um nmos) holds its output low against
   the last stage's gate coupling at the zap edge, and the last stage is the old driver
   with a low-vt nmos. A bleeder holds the clamp gate (next note). Three other drivers
   were run on the schematic first. A 4 um first stage with a 0.8 pF MIM from the second
   stage to VSS and 0.2 pF from the first stage to VDD fired the clamp during the ramp
   (0.13 to 0.46 A at ff, res and cap high), because at low supply the capacitive
   division sets those nodes and not the devices. A 3.2 pF MIM on the second stage alone
   drew 17.2 uA at ss, res and cap high, -40 C, 1.8 V. No MIM and a 20 um first stage kept
   the ramp at 3.9 uA at ff, res and cap high but let the rail reach 2.12 V in PS at
   ff_hot and -40 C. The kept driver reads 4.88 uA worst over the extracted grid (ss, res
   and cap high, -40 C, 1.98 V) and 4.29 uA at ff, res and cap high, 85 C, 1.98 V, with the
   leakage at 0.033 uA at ff_hot, 85 C, 1.98 V (budget 2.5 uA). Without the 1600 um gate on
   it the trigger node carries about 10 % less capacitance, about 1.25 us of RC at tt by
   hand from the extracted capacitance and under 1 us at the shortest RC; that was not
   simulated alone, and the clamp hold below is the figure that counts.

Clamp gate before the driver resolves
   Below about 0.8 V of supply at ss and -40 C no driver stage conducts, and the clamp gate
   followed its drain overlap up to 0.28 V. When the driver woke the gate fell back and its
   overlap charge came from the supply. With a 120 um hvt second-stage pmos that drew
   9.5 uA at ss, res and cap high, -40 C, 1.98 V and 11.4 uA at 27 C (extracted); a 120 um
   regular-vt pmos read 17.9 and 7.6 uA there, and a 20 um one 10.6 and 9.4 uA. A 100 kohm
   res_high_po bleeder from the clamp gate to VSS (with the 20 um pmos) holds the gate
   under 0.06 V there and brings the point to 4.8 uA. In a zap the driver carries its
   15 uA.

Shortest supply ramp
   The clamp bench was run with shorter ramps at ff, res and cap high, 85 C, 1.98 V, the
   longest trigger RC with fast devices (the deck of that grid point with the ramp edited,
   run with ngspice in its run folder, extracted core). A 4 us ramp fires the clamp
   (235 mA, gate at 0.83 V). From 5 us the clamp gate stays under 0.08 V; the supply
   current is then the first stage's crowbar and the charging of the core, 63 uA at 5 us,
   12.2 uA at 7 us, 7.6 uA at 8 us and 4.3 uA at 10 us. The shortest ramp that keeps the
   clamp off is 5 us, and the 10 uA limit holds from 8 us.

   With a 1 us ramp at tt the clamp fires in the whole IP. The power deck of `signoff run
   signoff/cavrin.toml --only spec` on commit a03a506 at tt, with both ramps edited to
   1 us and run under ngspice (extracted core), reads the clamp gate at 1.50 V and 1.69 A
   from the supply at 1.12 us. ngspice then stops on a time step too small at VDD, with
   trapezoidal and with Gear integration, so this run does not follow what the clamp does
   after it fires. The oscillation with the supply package that the datasheet warns of
   was seen in earlier runs whose decks are not kept. The datasheet gives 5 us as the
   shortest ramp.

Repeat of the ESD figures
   The ESD figures of `signoff run signoff/cavrin.toml --only spec` on commit a03a506 and
   of the sign-off run of `.ci/run` on a fresh clone of commit fcf306a (the same
   circuits, each with its own extraction) differ by up to 14 mV in the PS rail peak,
   8 mV in the PS gate and oxide peaks and 2 mV in ND, while every RF and model figure
   is equal. The datasheet's ESD entries can therefore move in their last digit from
   one run to the next. The cause was not traced.

Start of the unpowered decks
   Both ESD decks start with uic and no .ic, so every node of the extraction starts at 0 V.
   The zap is held at 0 V for 5 ns, the run pauses there and writes every vector to
   esd_ps_start.raw or esd_nd_start.raw, and scripts/esd_start.tcl prints start_max_v, the
   largest node voltage magnitude at 5 ns. Every ESD point reads 0 V. The ND gate at tt,
   -40 C reads 2.61 V; the kept design's deck, which started from an operating point, had
   VSS at 0.65 V there and read 2.99 V.

Clamp hold
   clamp_on_us counted the time with the clamp gate above half of the rail's peak, so the
   faster peak of the three-stage driver ended it at the rail's first sag (0.03 us on the
   schematic) although the gate still followed the rail. It now counts the time with the
   gate above half of the rail itself while the rail is above 0.3 V. At the shortest RC
   (res and cap low, -40 C) the clamp holds 1.16 us (ND, ff_hot) and 1.36 us (PS, ss_hot).
   At 85 C, where the RC is longest, the count is shortest (0.99 us in ND at ff_hot and in
   PS at ss_hot), which points to the rail falling under 0.3 V first; that was not traced
   further. The rail peaks at 2.11 V at most (PS, ff_hot, -40 C) against the
   2.5 V budget, and the 0.4 ns gate lag is 0.73 to 0.91 V against the 0.3 V budget, 0.1
   to 0.15 V more than with the single-stage driver.

Legs counted to the clamp's fingers
   Each leg now runs on from the bus to the clamp's finger array. scripts/leg_totals.tcl
   counts the clamp's contacts and vias on that side and the rail's metal4 in squares from
   the bus to the near end of the array and a third of its length beyond, and every diode
   takes 1.2 ohm. The legs rose from 2.13, 2.60, 2.85 and 3.32 ohm to 2.43, 3.16, 3.03 and
   3.64 ohm (vddp, vssp, vddc, vssc). The largest rise, 0.56 ohm on vssp, is mostly the
   84 um of 12 um rail between the pad pair's VSS leg and the array. ND read 3.33 V at ss, res and cap high, 85 C against
   the 3.3 V budget. Metal5 shunts over the rails from the pad pair's legs and the core
   pair's VSS leg to the array, counted at metal4's sheet over metal5's, bring the legs to
   2.34, 2.95, 3.03 and 3.59 ohm. The gate then peaks at 3.26 V (ND) and 3.08 V (PS), both
   at ss, res and cap high, 85 C.

Legs at 1.5 times their totals
   With every leg at 1.5 times its total (the netlist that `tclsh scripts/core_netlist.tcl`
   writes with a leg scale of 1.5, run in a copy of the configuration whose extracted key
   names it) ND reads 4.12 V and PS 3.90 V at ss, res and cap high, 85 C, over the 3.6 V
   limit at every corner at 85 C in both modes, and at most 3.26 V at -40 C. The gate
   rises about 1.7 V per unit of leg scale there, so the legs would have to fall by about
   20 % for the limit to hold; the pairs' licon contacts (840 ohm each on p+, 280 ohm on
   n+) and the diode's 1.2 ohm are most of them. This is open. signoff refuses the
   leg scale as a parameter of the own extracted netlist (r={3.59*legs} with a row's
   at = {legs = 1.5}): it asks the deck to use {legs}, and the decks have no use for it.

Layout of the driver
   The first two stages and the bleeder sit in a column at the clamp's right end, which
   widens the clamp to 266 um, nmos over a VSS plate and pmos under a VDD plate. The last
   stage's gates are fed on the pmos's right connector, and the trigger reaches the column
   on metal3 above the last stage's pmos. The second `make layout` after a floorplan change
   shorted every net of the core, because cavrin_core.tcl loaded its own saved cell from
   build/mag and placed the pieces again; it now starts from a clean cell, and both scripts
   delete their GDS first, because Magic runs a failing script to its end and `make` would
   take the stale GDS.

Floorplan and ESD conductors
----------------------------

The runs named here are `signoff sim signoff/cavrin.toml` of single benches on the
extracted core (build/extract/cavrin_core.spice) unless the schematic is named.

Core pair beside the gate end
   The first floorplan put lna_core under the clamp and the core pair above the clamp's
   right end, 175 um from g in a straight line and about 250 um of routing across the
   clamp, with no load for that route in any run. lna_core now sits above the clamp,
   turned by 180 degrees, with its gate end 4 um from the core pair's left edge. Its VDD
   rail faces the clamp's VDD rail and joins it across the 6 um gap, and its VSS rail
   reaches the clamp's VSS rail through a 38.6 um metal5 strap over lna_core's VDD rail
   and the clamp, which keeps every signal line of lna_core out from under it. The core
   pair, its tap ring, isosub and both legs are where they were. Cin (100 um square) is
   to sit above the gap between the core pair and the gate end, and
   layout/cavrin_core.tcl prints the routes to that site: 10.0 um from the core pair's IO
   bar and 7.5 um to g. At 3 um of metal3 and 1 um of metal2 and the kit's high-end area
   and fringe values they are 1.44 and 0.87 fF, and cavrin.spice carries them doubled and
   rounded up as cwcore (3 fF, 25 fF before) and cwg (2 fF, new).

   .. list-table::
      :header-rows: 1

      * - node
        - extracted wiring before (fF)
        - after (fF)
      * - PAD
        - 116.8
        - 116.8
      * - CORE
        - 70.5
        - 70.5
      * - d
        - 291.8
        - 291.9
      * - g
        - 90.2
        - 88.9

   The sum is over every capacitor of Magic's extraction on the node, couplings
   included. The old metal5 VDD strap crossed the whole of lna_core and the new one
   covers only its rails, which is the likely source of the 1.3 fF less at g; that was
   not traced. `signoff sim signoff/cavrin.toml
   sparam --corner ff_cold,ff_hot --at temp=85 --at vdd=1.62` read the worst S11 at ff,
   res and cap high, 85 C, 1.62 V at -6.89 dB (high range) and -8.14 dB (low range)
   before and -7.03 and -8.32 dB after; at ff_hot there it moved from -9.01 to -9.21 dB
   (high) and -9.43 to -9.63 dB (low). The high range still misses the -8 dB limit at
   that point.

Rail metal counted in the leg totals
   scripts/leg_totals.tcl counted every metal4 and metal5 of the clamp's rail net over a
   slice as rail, so the old metal5 VDD strap to lna_core (120 um tall) and lna_core's
   VSS rail under the clamp entered the vddp and vssp runs, and in the new floorplan the
   metal5 VSS strap entered the vssc run. The rail is now the net's widest metal4 and the
   metal4 joined to it on the array's side; metal5 counts only over that height. Over
   the floorplan change and this rule the legs moved from 2.34, 2.95, 3.03 and 3.59 ohm to
   2.35, 2.97, 3.03 and 3.56 ohm (vddp, vssp, vddc, vssc). The vssc fall is the new strap
   over the VSS rail band between x 192 and 205 um, where there was no shunt before.

   `signoff sim signoff/cavrin.toml esd_ps esd_nd --corner ss_cold --at temp=85` on the
   new floorplan read the gate at 3.09 V (PS) and 3.28 V (ND), against 3.08 and 3.26 V
   before, with every node at 0 V at the end of the hold.



Amplifier and buffer together over the grid
-------------------------------------------

The figures here come from the grid runs of the spec group, `signoff sim
signoff/cavrin.toml sparam noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--at temp=-40,27,85 --at vdd=1.62,1.8,1.98 --samples 0`, on the extracted core
with bias, outbuf and range_buf as schematics and 0.25 nH on VSS and VSSO, and
from the same sparam run with `--at lvss=0.5n --at lvsso=0.5n`. Probe and
perturbation runs are the decks of one grid point run again under ngspice with
the run folder's .spiceinit and one change. Grid points are written as process,
passives, temperature and supply.

Kept changes
   Two passives of lna changed. The bias, the buffer and the line are as
   before.

   .. list-table::
      :header-rows: 1

      * - element
        - before
        - now
        - reason
      * - cf2
        - 15 pF, 105 fF bottom plate on out
        - 10 pF, 70 fF
        - 50 fF on out costs 0.41 dB of S11 hi at ff, res high, 85 C, 1.62 V
      * - Rp
        - 150 ohm
        - 160 ohm
        - at 150 ohm 7 of 30 mismatch samples read under -3 dB at ff, res low, 85 C, 1.62 V

Figures of the kept design
   .. list-table::
      :header-rows: 1

      * - row
        - limit
        - before
        - now
        - worst grid point
      * - s11_hi
        - -8 dB
        - -6.89 dB, 4 points out
        - -7.20 dB, 2 points out
        - ff, res high, 85 C, 1.62 V
      * - s11_lo
        - -8 dB
        - -8.14 dB
        - -8.08 dB
        - ff, res high, 85 C, 1.62 V
      * - gain_hi
        - 9 dB
        - 9.73 dB
        - 9.65 dB (12.90 dB at tt)
        - ff, res low, 85 C, 1.62 V
      * - gain_lo
        - -3 to 3 dB
        - -2.90 to 1.54 dB
        - -2.45 to 1.96 dB
        - ff, res low, 85 C, 1.62 V and ss, res high, 27 C, 1.98 V
      * - nf
        - 5 dB
        - 5.40 dB, 5 points out
        - 5.42 dB, 5 points out
        - ff, res low, 85 C, 1.62 V
      * - mu_hi, mu_lo
        - 1
        - 1.113, 1.114
        - 1.114, 1.114 (0.1 GHz)
        - ff, res low, -40 C, 1.98 V
      * - mu_hi, mu_lo with 0.5 nH
        - 1
        - 1.092, 1.114
        - 1.048 (6 GHz), 1.114
        - ff, res low, -40 C, 1.98 V
      * - s11_2ghz_hi
        - -20 dB at tt
        - -22.95 dB
        - -24.70 dB
        - tt

   At the corners alone the power row reads 22.37 mW at tt, function_hi 10.73
   to 13.65 dB and function_lo -1.50 to 1.49 dB (`signoff sim
   signoff/cavrin.toml power system --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
   --samples 0`), and the model bench reads within 0.256 dB (high range,
   ff_cold) and 0.359 dB (low range, ff_hot) of the transistors. Every
   headroom row of `make headroom` holds, the least being 125.7 mV on a signal
   device, 157.4 mV on a bias copy, 171.0 mV on the buffer copy and 0.708 V at
   out, all at ss, res high, 85 C, 1.62 V. Over 30 mismatch samples the low
   range reads -2.83 to -2.06 dB at ff, res low, 85 C, 1.62 V and 1.51 to
   2.49 dB at ss, res high, 27 C, 1.98 V. With both bonds at 0, 0.1 and
   0.4 nH in every pairing the least mu is 1.114 in both ranges, except with
   VSSO at 0 and VSS at 0.4 nH (0.904 at ff, res high, -40 C, 1.98 V), a
   pairing outside the bond range noted under Unequal bonds.

   In the high range Msw's source and drain assignment flips with the sign of
   its residual Vds, and the Rp change flipped it at ff, res low, 85 C,
   1.62 V. Both states were run at the worst points (1 Gohm from VDD to F,
   then to P). The grid figures are the worse state to within 0.014 dB: S11
   hi -7.195 and -7.387 dB at ff, res high, 85 C, 1.62 V, NF 5.403 and
   5.423 dB and the high range 9.738 and 9.650 dB at ff, res low, 85 C,
   1.62 V.

   With 20 fF added on core and on g for the route from the core pair to Cin
   and g, S11 hi reads -6.95 dB and S11 lo -7.79 dB at ff, res high, 85 C,
   1.62 V, and NF 5.47 dB at ff, res low, 85 C, 1.62 V. S11 lo then misses
   -8 dB, so the wire load of the drawn route takes the low range's margin.

Where the match is lost
   At ff, res high, 85 C, 1.62 V the impedance at RFIN falls to 24 ohm near
   2.6 GHz and turns inductive above it. The impedance of the amplifier alone,
   read through a 0 V source between core and lna, shows why. As a parallel R
   and C (high range):

   .. list-table::
      :header-rows: 1

      * - grid point
        - 1 GHz
        - 2 GHz
        - 3 GHz
      * - tt, 27 C, 1.8 V
        - 37 ohm, 0.40 pF
        - 56 ohm, 0.55 pF
        - 71 ohm, 0.88 pF
      * - ff, res high, 85 C, 1.62 V
        - 56 ohm, 0.70 pF
        - 78 ohm, 0.91 pF
        - 89 ohm, 1.16 pF
      * - ff, res low, 85 C, 1.62 V
        - 47 ohm, 0.96 pF
        - 62 ohm, 0.83 pF
        - 72 ohm, 1.03 pF

   With the constant-gm bias gm RL no longer moves with the poly, so the
   input resistance (Rf + RL)/(1 + gm RL) scales with the sheet resistance
   and is highest at res high, where the output pole (RL and the MIM
   capacitance both high) also lowers the loop gain towards 3 GHz. Added
   capacitance moved S11 hi at that point by -0.41 dB for 50 fF on out,
   -0.31 dB for 50 fF on core, -0.26 dB for 50 fF on g and -0.10 dB for
   100 fF on d.

Noise at the worst point
   Shares of the output noise at 2 GHz, ff, res low, 85 C, 1.62 V (NF
   5.40 dB), from ngspice's integrated noise over 10 MHz on the grid run's
   noise deck:

   .. list-table::
      :header-rows: 1

      * - source
        - share
      * - source resistor
        - 28.8 %
      * - M1
        - 27.4 %
      * - buffer gate stopper (100 ohm)
        - 6.9 %
      * - Mp
        - 4.7 %
      * - M2
        - 4.7 %
      * - follower
        - 3.5 %
      * - M1 gate resistance
        - 3.1 %
      * - buffer sink
        - 3.1 %
      * - Rf
        - 2.6 %
      * - line sections
        - 2.5 %
      * - VSSO damping resistor
        - 0.7 %

   The buffer (stopper, follower, sink, damping) gives 14 % of the noise.
   At the same point M2 carries 3.7 mA of M1's 8.5 mA, because Mp takes the
   rest, and its gm of 29 mS against M1's output conductance of 12.5 mS
   (gm1/gds1 6.7 at 0.15 um) passes only 0.65 of the signal current to out.
   From 1.62 to 1.98 V M2's Vds rises from 0.47 to 0.78 V and its output
   conductance falls from 4.2 to 3.3 mS, which is most of the 1 dB of gain
   and 0.3 dB of NF between the two supplies.

Attempts on S11 hi and NF
   S11 hi is read at ff, res high, 85 C, 1.62 V, NF and the high range at
   ff, res low, 85 C, 1.62 V, and mu with 0.5 nH on both bonds at ff, res
   low, -40 C, 1.98 V. Rows marked main start from the design before the
   kept changes, the others from the design with cf2 at 10 pF.

   .. list-table::
      :header-rows: 1

      * - circuit
        - S11 hi (dB)
        - NF (dB)
        - high range (dB)
        - mu, 0.5 nH
        - other
      * - main
        - -6.89
        - 5.40
        - 9.73
        - 1.092
        -
      * - loop current up 7 % (bias resistor 1.2 kohm), VCAS resistor 2.4 kohm, cf2 10 pF
        - -7.59
        - 5.29
        - 9.76
        - 1.025
        - headroom at ss, res high, 85 C, 1.62 V: bias copy 44 mV, signal device -20 mV, out 0.649 V
      * - the same with the VCAS resistor at 1.9 kohm
        - -7.48
        - 5.35
        - 9.74
        - 1.021
        - bias copy 136 mV, signal device 74 mV, out 0.671 V
      * - loop current up 7 %, VCAS resistor 1.77 kohm, RL 226 ohm, cf2 10 pF, Rp 160 ohm (grid run, worse Msw state)
        - -7.25
        - 5.40
        - 9.64
        -
        - every headroom row met (out 0.715 V); S11 hi at ff, res high, 85 C, 1.98 V -7.89 dB against -8.05 dB, 3 points out
      * - series 2 kohm and 0.2 pF across Rf
        - -8.30
        - 5.67
        - 8.91
        -
        - low range -3.26 dB
      * - series 2 kohm and 0.1 pF across Rf, buffer Cin 3.6 pF
        - -8.04
        - 5.61
        - 9.32
        -
        - low range -2.81 dB
      * - gate stopper 20 ohm
        - -7.64
        - 5.12
        - 9.99
        - 0.818
        -
      * - gate stopper 20 ohm, 100 ohm and 0.5 pF from the follower gate to VSSO
        - -5.97
        - 5.50
        - 6.74
        - 0.923
        -
      * - gate stopper 20 ohm, 50 ohm and 1 pF from the follower source to VSSO
        - -7.12
        - 5.14
        - 9.26
        - 0.893
        -
      * - gate stopper 85 ohm
        - -7.25
        - 5.35
        - 9.80
        - 1.003
        -
      * - buffer Cin 3.6 pF
        - -7.00
        - 5.37
        - 10.14
        - 1.055
        - low range -2.43 dB

   Values of one element tried from main moved the two rows in opposite
   directions: the gate stopper at 50 and 70 ohm (S11 -7.08 and -6.99 dB,
   NF 5.23 and 5.30 dB, mu with 0.5 nH 0.946 and 1.004), Rf at 385 ohm
   (-7.27 dB, 5.47 dB), Cx at 0 and 40 fF (-6.61 and -7.07 dB), RL at
   215 ohm (-6.90 dB, 5.44 dB), the line at 36 and 52 ps (-6.65 and
   -6.43 dB) and VCAS 0.1 V lower (-6.77 dB, 5.47 dB). With the stopper at
   20 ohm and 0.5 nH on both bonds, mu stayed at 0.78 to 0.90 near 6 GHz
   with the VSSO damping at 6 ohm, the output coupling at 10 pF, 40 pF of
   VDD decoupling in lna, no VDD to VSSO decoupling, the lna damping at
   1.4 ohm, a series 25 to 100 ohm and 0.5 to 2 pF from RFOUT to VSSO or VSS,
   and with the buffer's bottom plates and junctions moved to VSSO, so the
   minimum is the return of the output current through the bonds and not the
   substrate.

   A faster bias loop buys S11 and noise, but the VCAS copy and out run out
   of headroom at ss, res high, 85 C, 1.62 V. With VCAS and RL lowered to
   hold the headroom it bought 0.06 dB of S11 and 0.02 dB of NF at the worst
   points for about 1 mW and lost 0.16 dB of S11 at 1.98 V, so it was not
   kept. Feedback that rises with
   frequency across Rf buys S11 for gain and noise, and a smaller gate stopper
   buys noise, gain and S11 for mu with 0.5 nH. Neither row can be met with
   the lna_core devices as drawn.

Planted faults on the kept design
   On copies with each patch applied, `signoff sim signoff/cavrin.toml sparam
   --corner tt --samples 0` read gain_hi_db -5.83 dB with buffer_coupling and
   gain_lo_db -19.53 dB with range_select (tt, 27 C, 1.8 V), and the model
   bench read model_gain_lo_db -9.07 dB with range_select. The range_select
   copy with lna as before the kept changes read -19.41 dB, so the -7.48 dB
   under Range select slip and the model predates the constant-gm bias and
   the package. The model no longer follows the slip, which the gain_lo row
   still catches.

What stays open
   S11 hi (-7.20 dB, 2 of 45 points) and NF (5.42 dB, 5 of 45 points) miss
   their limits. The budgets of -8.5 dB for S11 (both ranges), 4.8 dB for NF,
   10 dB for the high range and -2.0 to 2.35 dB for the low range (read -2.45
   to 1.96 dB) are missed. A 20 fF wire load on core and g takes S11 lo under
   -8 dB at ff, res high, 85 C, 1.62 V. The remaining levers are in lna_core:
   M2's share of the current against Mp and M1's output conductance at
   0.15 um.


Melting density of the zap conductors
   An HBM pulse decaying with tau = 150 ns puts J0^2 tau / 2 of action into a conductor.
   A layer melts when that reaches K = cv / (rho tc1) ln((1 + tc1 (Tm - 30 C)) / (1 +
   tc1 (85 C - 30 C))), with cv = 2.43 J/cm3/K and Tm = 660 C for aluminium, rho the
   kit's high-end sheet (Magic's hrhc variant) times the layer's thickness (Magic's
   height table) and tc1 the kit's metal model coefficient at its 30 C tnom. The
   quadratic coefficient is left out, because it would be extrapolated far past its fit
   and, being negative, would raise K. The limit is half of J0 = sqrt(2 K / tau).

   .. list-table::
      :header-rows: 1

      * - layer
        - sheet (ohm), thickness (um)
        - tc1 (1/K)
        - K (A2 s/cm4)
        - melting J0 (A/cm2)
      * - metal1
        - 0.145, 0.36
        - 3.179e-3
        - 1.37e8
        - 4.28e7
      * - metal2
        - 0.145, 0.36
        - 3.161e-3
        - 1.38e8
        - 4.29e7
      * - metal3, metal4
        - 0.056, 0.845
        - 3.424e-3
        - 1.47e8
        - 4.42e7
      * - metal5
        - 0.036, 1.26
        - 3.500e-3
        - 1.51e8
        - 4.50e7

   scripts/leg_totals.tcl prints each conductor's worst layer against that limit in
   build/extract/legs.txt, worst first. A stripe's current is its pair's share over the
   stripes of the conducting diode (pd2nw in PS, pw2nd in ND), scanned from half a
   micrometre below the stripe's top to the IO bar; a side tap carries one stripe's
   worth where it leaves the plate; the IO bar, the leg and the clamp's rail (its
   narrowest section from the bus to the array) carry the pair's whole share. The
   current splits over stacked layers by sheet conductance. The shares are 1.10 A (pad
   pair) and 0.42 A (core pair), from the ss, res and cap high, 85 C runs above (0.99 A
   and 0.37 A at most) with about 12 % on top; the other ESD points were not read for
   them. On the extracted core of the new floorplan:

   .. list-table::
      :header-rows: 1

      * - conductor
        - layer
        - current (mA)
        - ratio to the limit
      * - pad pair pw2nd stripe and neck (ND)
        - metal2
        - 100
        - 2.20
      * - pad pair p-tap (ND)
        - metal1
        - 100
        - 1.37
      * - core pair pw2nd stripe and neck (ND)
        - metal2
        - 60
        - 1.32
      * - pad pair n-tap (PS)
        - metal1
        - 45.8
        - 1.01
      * - pad pair pd2nw stripe and neck (PS)
        - metal2
        - 45.8
        - 1.01
      * - pad pair IO bar
        - metal3
        - 461
        - 0.82
      * - core pair p-tap (ND)
        - metal1
        - 60
        - 0.82
      * - core pair n-tap and pd2nw stripe (PS)
        - metal1, metal2
        - 30
        - 0.66
      * - core pair IO bar
        - metal3
        - 176
        - 0.31
      * - clamp rails, legs
        - metal4, metal5
        - 247 to 1100
        - 0.21 at most

   The pad pair's pw2nd necks sit at 1.10 times the melting density, as the review
   found. Every row but the core pair's bar, the legs and the rails misses. Doubling the
   necks and the upper stripes in metal3 and metal4 would bring the pad pair's pw2nd
   stripe to about 0.4 by hand, but was not drawn yet; the taps carry their current on
   metal1 alone down to the plate, and metal2 over them would couple to the IO stripes
   beside them. These rows are open.

