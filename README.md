# CAVRIN

CAVRIN is the protected receive input of a low-power radar sensor chip on
SKY130, written at transistor level with its core drawn. A 50 ohm pin (RFIN) survives 2 kV
human-body-model stress and stays matched from 0.5 to 3 GHz. The protection
is a pi-model distributed ESD network: one diode pair at the pad and one at
the core, joined by a single 70 ohm line section, with an RC-triggered NMOS
rail clamp. A cascoded common-source LNA with resistive shunt feedback and two
gain ranges, chosen by GAIN_HI, follows it and drives a 50 ohm source-follower
buffer (RFOUT).

```
            pad node                          core node              gate g
RFIN --+----------+--- line70 (70 ohm, 44 ps) --+---- Cin ---- Rg ----+---- lna_core ---- out ---- outbuf ---- Cout ---- RFOUT
       |          |                             |                    |     M1 Mp M2 M3 Msw            source follower
   pad_model  esd_pad_pair                esd_core_pair          Rdc RB        |
     100 fF   Dp1 to VDD, Dn1 to VSS      Dp2, Dn2                          Cf1 Rf Cf2, Rp + Msw, RL
              (each pair's rails reach the clamp through one metal4 leg resistor)
VDD --- rail_clamp (RC trigger, inverter, 6000 um NMOS) --- VSS
GAIN_HI --- range_buf --- hi, hi_b ---> Msw gate, M3 gate switch
IBIAS ----- bias (NMOS mirror) ---> NBIAS, VCAS, BBIAS

drawn core cavrin_core: esd_pad_pair, esd_core_pair, rail_clamp, lna_core and the four bus legs
```

The two diode pairs, the rail clamp, the amplifier's input, reuse, cascode and
range-switch devices and the rail buses between them are drawn as one core,
cavrin_core, by short Magic Tcl scripts in layout/ from the kit's device
generators. The line, the pad and the amplifier's passives stay models and
schematics around it. Every figure below simulates the core from its own
extracted netlist, with each bus leg at its total from the drawing, and the
blocks that are not drawn (lna's passives, range_buf, bias, outbuf) from their
schematics.

![The drawn core: the pad pair above the clamp's left end, the core pair above its right end, lna_core below it](doc/cavrin_core.png)

The picture is made by `make plots` (scripts/layout_png.py, KLayout's renderer)
from the GDS that `make layout` writes.

## Pins

| pin | function |
|---|---|
| RFIN | 50 ohm receive input, DC-free through Cin, the only ESD-protected pin |
| RFOUT | drives a 50 ohm load, DC-free through Cout; the follower's own output resistance is near 1/gm, so S22 is printed (s22_max_hi_db, -4.9 dB at tt) but not matched |
| GAIN_HI | 1.8 V CMOS input, high selects the high range |
| IBIAS | 100 uA fed into the pin from the chip's reference; with no current the amplifier is off |
| VDD, VSS | 1.62 to 1.98 V supply, -40 to 85 C |

## Results

Every figure below is from one sign-off run of this commit with the core
extracted (`signoff run signoff/cavrin.toml`, which ended SIGNOFF OPEN with
only the rows in `signoff/pending` open), the noise figure also from
`signoff run signoff/cavrin_core.toml`, which ended SIGNOFF PASS with DRC and
LVS of the core and its four pieces clean. Both ran in `.ci/run` on a clean
clone of this commit. "Extracted" means the core from its extraction with the rest
of the IP from schematics. Worst means the worst corner of tt, ss_cold, ss_hot,
ff_cold and ff_hot; the ESD rows run tt, ss_cold and ff_hot at -40 and 85 C.

| row | limit | tt | worst (corner) | source |
|---|---|---|---|---|
| S11 0.5 to 3 GHz, high range | at most -8 dB | -9.64 dB | -8.34 dB (ss_hot) | extracted |
| S11 0.5 to 3 GHz, low range | at most -8 dB | -10.62 dB | -9.58 dB (ff_cold) | extracted |
| S21 at 2 GHz, high range | at least 9 dB | 14.40 dB | 11.50 dB (ff_hot) | extracted |
| S21 at 2 GHz, low range | -3 to +3 dB | 0.47 dB | -2.53 dB (ff_hot), 2.43 dB (ss_cold) | extracted |
| NF at 2 GHz, high range | at most 5 dB | 3.91 dB | 4.996 dB (ff_hot) | extracted |
| gate peak, PS zap | at most 3.6 V | 2.83 V (85 C) | 2.97 V (ss_cold, 85 C) | extracted |
| gate peak, ND zap | at most 3.6 V | 2.98 V (85 C) | 3.10 V (ss_cold, 85 C) | extracted |
| rail peak, PS and ND (project row) | at most 3.6 V | 1.56 V (PS, -40 C) | 1.62 V (ss_cold, -40 C) | extracted |
| oxide peak, PS and ND (project row) | at most 3.6 V | 2.98 V (ND, 85 C) | 3.10 V (ss_cold, 85 C) | extracted |
| clamp leakage, ff_hot | at most 5 uA | | 0.031 uA | extracted |
| clamp current during the 10 us ramp | at most 10 uA | 4.48 uA | 5.32 uA (ff_hot) | extracted |
| power, larger range | at most 25 mW | 22.9 mW | | extracted |
| mu 0.1 to 10 GHz, high and low range | above 1 | 1.19 | 1.11 (ff_cold) | extracted |
| transient gain, high range | at least 9 dB | 14.35 dB | 11.43 dB (ff_hot) | extracted |
| transient gain, low range | -3 to +3 dB | 0.45 dB | -2.56 dB (ff_hot) | extracted |
| high-range S21, 30 mismatch samples at tt | at least 9 dB | | 13.44 dB | extracted |
| S11 at 2 GHz, high range (project row) | at most -20 dB | -17.24 dB (-0.136 - j0.018), unmet, out of reach | | extracted |
| low-range S21, 30 mismatch samples at ss_cold and ff_hot (project rows) | -3 to +3 dB | | 3.07 dB (ss_cold), -3.58 dB (ff_hot), unmet, out of reach | extracted |
| model against transistors, both ranges | within 0.5 dB | not built | | |
| stretch: S11 both ranges | at most -10 dB | -9.64 dB | -8.34 dB (ss_hot), missed | extracted |

The ESD legs total 2.13 and 2.60 ohm (pad pair, VDD and VSS) and 2.85 and
3.32 ohm (core pair), each with 1.11 ohm of diode on-resistance, from
scripts/leg_totals.tcl on the drawn core. The gate is back within 1 mV of its
settled value at most 0.95 us after a range change, before each 1 us window.
The schematic headroom table (`make headroom` at ss_cold) reads 123 mV of
Vds - Vdsat at least (M1, high range) and 0.84 V across RL. The corner
crossings and what they miss are in doc/design_notes.rst and signoff/pending.

The models sign-off run takes about 6 minutes on 8 cores, of which the two
planted faults take 5 (the layout fault remakes the layout and extraction at
every corner), and the core's run about 70 s, most of it DRC. The longest
single run, the system transient on the extracted core, takes 28 s of CPU at ss_cold
(`signoff sim` of system alone, one core), within the 3 minutes a corner. `.ci/run` on a clean clone with an empty HOME, package installation
included, took 5 minutes 44 s on 8 cores.

Open items, each with its reason, are in `signoff/pending`. The design review
cases and where each stands are in `doc/design_review.rst`, and the design
failures met so far with their fixes in `doc/design_notes.rst`.

## Commands

    make          # each bench once at the typical corner, printing its figures
    make test     # the layout and its extraction, the project's tests, then signoff run on every configuration in signoff/

`make CORNER=ss_cold sparam` runs one bench at another corner. `make layout`
draws the core into build/gds, `make extract` writes its extraction, the leg
totals and the project's own extracted netlist into build/extract. Outside CI,
`make crossings` runs the powered benches at the corner crossings, `make
headroom` the headroom table from the schematic, and `make plots` the layout
picture. CI runs `.ci/run`, which installs the Debian packages it needs (tcl,
tcllib, make, patch) and calls `make test`.

The project needs `signoff`, the sign-off command installed on the machine,
with ngspice 45, Magic 8.3 and the sky130A PDK under `$PDK_ROOT`. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands in `signoff/pending` with its reason,
which `make test` prints.

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit for each block |
| layout/ | one Magic Tcl script for each drawn piece and one for the core that places them |
| benches/ | plain ngspice testbenches, one for each bench of the sign-off configuration |
| scripts/ | Tcl post-processing of the benches (worst S11, S21, mu, NF, transient gain, settling), the core's extraction, leg totals and own extracted netlist, the system bench's envelope generator, the layout picture |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the project's own tests (`tclsh tests/all.tcl`), their inputs in tests/cases and planted faults in tests/faults |
| doc/ | design review table and design notes |
