# CAVRIN

CAVRIN is the protected receive input of a low-power radar sensor chip on
SKY130, written at transistor level. A 50 ohm pin (RFIN) survives 2 kV
human-body-model stress and stays matched from 0.5 to 3 GHz. The protection
is a pi-model distributed ESD network: one diode pair at the pad and one at
the core, joined by a single 70 ohm line section, with an RC-triggered NMOS
rail clamp. A cascoded common-source LNA with resistive shunt feedback and two
gain ranges, chosen by GAIN_HI, follows it and drives a 50 ohm source-follower
buffer (RFOUT).

```
            pad node                          core node              gate g
RFIN --+----------+--- line70 (70 ohm, 44 ps) --+---- Cin ----+---- lna_core ---- out ---- outbuf ---- Cout ---- RFOUT
       |          |                             |             |     M1 M2 M3 Msw, reuse PMOS     source follower
   pad_model  esd_pad_pair                esd_core_pair   Rdc RB        |
     100 fF   Dp1 to VDD, Dn1 to VSS      Dp2, Dn2              Cf1 Rf Cf2, Rp + Msw, RL
              (rail buses and diode spreading resistance: esd_bus)
VDD --- rail_clamp (RC trigger, inverter, large NMOS) --- VSS
GAIN_HI --- range_buf --- hi, hi_b ---> Msw gate, M3 gate switch
IBIAS ----- bias (NMOS mirror) ---> NBIAS, VCAS, BBIAS
```

## Pins

| pin | function |
|---|---|
| RFIN | 50 ohm receive input, DC-free through Cin, the only ESD-protected pin |
| RFOUT | 50 ohm output, DC-free through Cout |
| GAIN_HI | 1.8 V CMOS input, high selects the high range |
| IBIAS | 100 uA fed into the pin from the chip's reference; with no current the amplifier is off |
| VDD, VSS | 1.62 to 1.98 V supply, -40 to 85 C |

## Results

Every figure below is from the schematic (no block is drawn yet), from one
sign-off run of this commit, `signoff run signoff/cavrin.toml`, which ended
SIGNOFF OPEN with only the model rows open. Worst means the worst corner of
tt, ss_cold, ss_hot, ff_cold and ff_hot; the ESD rows run tt, ss_cold and
ff_hot at -40 and 85 C.

| row | limit | tt | worst (corner) |
|---|---|---|---|
| S11 0.5 to 3 GHz, high range | at most -8 dB | -10.6 dB | -9.2 dB (ss_hot) |
| S11 0.5 to 3 GHz, low range | at most -8 dB | -13.4 dB | -11.7 dB (ff_hot) |
| S21 at 2 GHz, high range | at least 9 dB | 14.0 dB | 11.3 dB (ff_hot) |
| S21 at 2 GHz, low range | -3 to +3 dB | 0.7 dB | -2.3 dB (ff_hot), 2.7 dB (ss_cold) |
| NF at 2 GHz, high range | at most 5 dB | 3.7 dB | 4.8 dB (ff_hot) |
| gate peak, PS zap | at most 3.6 V | 2.81 V | 2.97 V (ss_cold, -40 C) |
| gate peak, ND zap | at most 3.6 V | 2.83 V | 2.97 V (ss_cold, 85 C) |
| rail peak, PS and ND (project row) | at most 3.6 V | 1.73 V | 1.81 V (ss_cold, 85 C) |
| clamp leakage, ff_hot | at most 5 uA | | 0.017 uA |
| clamp current during the 10 us ramp | at most 10 uA | 2.6 uA | 3.3 uA (ff_hot) |
| power, larger range | at most 25 mW | 19.0 mW | |
| mu 0.1 to 10 GHz, high and low range | above 1 | 1.19 | 1.11 (ff_cold) |
| transient gain, high range | at least 9 dB | 13.8 dB | 11.1 dB (ff_hot) |
| transient gain, low range | -3 to +3 dB | 0.5 dB | -2.5 dB (ff_hot) |
| high-range S21, 30 mismatch samples at tt | at least 9 dB | | 13.4 dB |
| model against transistors, both ranges | within 0.5 dB | not built | |
| stretch: S11 high range | at most -10 dB | -10.6 dB | -9.2 dB (ss_hot), missed |

The sparam bench also prints the least Vds - Vdsat in the signal path: 221 mV
at tt and 147 mV (M1, high range) at ss_cold. After a range change the gate is
back within 1 mV in at most 900 ns (system, ss_hot), before each 1 us window.
The transient gains read 0.2 to 0.3 dB under S21 at the same corner.

The whole sign-off run takes about 20 s on 8 cores, and the system bench
2.6 s at tt. `.ci/run` on a clean clone, package installation included,
took 33 s, of which the sign-off run was about 20 s.

Open items, each with its reason, are in `signoff/pending`. The design review
cases and where each stands are in `doc/design_review.rst`, and the design
failures met so far with their fixes in `doc/design_notes.rst`.

## Commands

    make          # each bench once at the typical corner, printing its figures
    make test     # the project's tests, then signoff run on every configuration in signoff/

`make CORNER=ss_cold sparam` runs one bench at another corner. CI runs
`.ci/run`, which installs the Debian packages it needs (tcl, tcllib, make,
patch) and calls `make test`.

The project needs `signoff`, the sign-off command installed on the machine,
with ngspice 45 and the sky130A PDK under `$PDK_ROOT`. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands in `signoff/pending` with its reason,
which `make test` prints.

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit for each block |
| benches/ | plain ngspice testbenches, one for each bench of the sign-off configuration |
| scripts/ | Tcl post-processing of the benches (worst S11, S21, mu, NF, transient gain, settling) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the project's own tests (`tclsh tests/all.tcl`), their inputs in tests/cases and planted faults in tests/faults |
| doc/ | design review table and design notes |
