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
   injection is not modelled, so the legs of esd_bus are a lower bound.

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
   into the 50 ohm port (|S11| up to 1.04). A 20 ohm gate resistor removed it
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
