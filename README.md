# CAVRIN

CAVRIN is the protected receive input of a low-power radar sensor chip on
SKY130, written at transistor level with its core drawn. A 50 ohm pin (RFIN) survives 2 kV
human-body-model stress and stays matched from 0.5 to 3 GHz. The protection
is a pi-model distributed ESD network: one diode pair at the pad and one at
the core, joined by a single 70 ohm line section, with an RC-triggered NMOS
rail clamp. A cascoded common-source LNA with resistive shunt feedback and two
gain ranges, chosen by GAIN_HI, follows it and drives a 50 ohm source-follower
buffer (RFOUT). A real-number SystemVerilog model (model/cavrin.sv) gives its
gain, input match, noise figure and compression for chip simulations, and
[doc/datasheet.rst](doc/datasheet.rst) is its datasheet.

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
| RFOUT | drives a 50 ohm load, DC-free through Cout; the follower's own output resistance is near 1/gm, so S22 is printed (s22_max_hi_db, -4.8 dB at tt) but not matched |
| GAIN_HI | 1.8 V CMOS input, high selects the high range |
| IBIAS | 100 uA fed into the pin from the chip's reference; with no current the amplifier is off |
| VDD, VSS | 1.62 to 1.98 V supply, -40 to 85 C |

## Results

Every figure below is from one sign-off run of the final design with the core
extracted (`signoff run signoff/cavrin.toml`, which ended SIGNOFF OPEN with
only the rows in `signoff/pending` open), the noise figure also from
`signoff run signoff/cavrin_core.toml`, which ended SIGNOFF PASS with DRC and
LVS of the core and its four pieces clean. `.ci/run` repeats both on a clean
clone. "Extracted" means the core from its extraction with the rest of the IP
from schematics. Worst means the worst corner of tt, ss_cold, ss_hot, ff_cold
and ff_hot; the ESD rows run tt, ss_cold and ff_hot at -40 and 85 C. The
datasheet's table is generated from the same run (`scripts/datasheet.tcl`).

| row | limit | tt | worst (corner) | source |
|---|---|---|---|---|
| S11 0.5 to 3 GHz, high range | at most -8 dB | -9.82 dB | -8.44 dB (ss_hot) | extracted |
| S11 0.5 to 3 GHz, low range | at most -8 dB | -10.44 dB | -9.33 dB (ff_cold) | extracted |
| S21 at 2 GHz, high range | at least 9 dB | 14.50 dB | 11.75 dB (ff_hot) | extracted |
| S21 at 2 GHz, low range | -3 to +3 dB | 0.29 dB | -2.46 dB (ff_hot), 2.16 dB (ss_cold) | extracted |
| NF at 2 GHz, high range | at most 5 dB | 3.88 dB | 4.85 dB (ff_hot) | extracted |
| gate peak, PS zap | at most 3.6 V | 2.83 V (85 C) | 2.97 V (ss_cold, 85 C) | extracted |
| gate peak, ND zap | at most 3.6 V | 2.99 V (-40 C) | 3.10 V (ss_cold, 85 C) | extracted |
| rail peak, PS and ND (project rows) | at most 3.6 V | 1.56 V (PS, -40 C) | 1.62 V (ss_cold, -40 C) | extracted |
| oxide peak, PS and ND (project rows) | at most 3.6 V | 2.99 V (ND, -40 C) | 3.10 V (ss_cold, 85 C) | extracted |
| clamp leakage, ff_hot | at most 5 uA | | 0.031 uA | extracted |
| clamp current during the 10 us ramp | at most 10 uA | 4.48 uA | 5.32 uA (ff_hot) | extracted |
| power, larger range | at most 25 mW | 23.3 mW | | extracted |
| mu 0.1 to 10 GHz, high and low range | above 1 | 1.19 | 1.11 (ff_cold) | extracted |
| transient gain, high range | at least 9 dB | 14.45 dB | 11.68 dB (ff_hot) | extracted |
| transient gain, low range | -3 to +3 dB | 0.27 dB | -2.48 dB (ff_hot), 2.07 dB (ss_cold) | extracted |
| high-range S21, 30 mismatch samples at tt | at least 9 dB | | 13.58 dB | extracted |
| model gain against the transistors, high range | at most 0.5 dB | 0.047 dB | 0.066 dB (ff_cold) | model and extracted |
| model gain against the transistors, low range | at most 0.5 dB | 0.009 dB | 0.025 dB (ss_hot) | model and extracted |
| low-range S21, 30 mismatch samples at ss_cold (project row) | -3 to +3 dB | | 0.92 to 2.80 dB | extracted |
| low-range S21, 30 mismatch samples at ff_hot (project row) | -3 to +3 dB | | -3.43 dB, unmet, out of reach | extracted |
| S11 at 2 GHz, high range (project row) | at most -20 dB | -17.67 dB (-0.130 - j0.012), unmet, out of reach | | extracted |
| stretch: S11 both ranges | at most -10 dB | -9.82 dB | -8.44 dB (ss_hot), missed | extracted |

The model bench simulates the protection, the amplifier and the buffer each
alone on the extracted core, runs the model in Icarus on their parameters and
compares it with an AC run of the whole IP; its S11 at 2 GHz agrees within
0.72 dB and its noise figure within 0.03 dB at every corner. `make linearity`
(outside CI, tt, extracted) reads an input 1 dB compression point of
-17.3 dBm in the high range and -13.0 dBm in the low range,
which the model's defaults carry.

The ESD legs total 2.13 and 2.60 ohm (pad pair, VDD and VSS) and 2.85 and
3.32 ohm (core pair), each with 1.11 ohm of diode on-resistance, from
scripts/leg_totals.tcl on the drawn core. The gate is back within 1 mV of its
settled value at most 0.94 us after a range change, before each 1 us window.
The schematic headroom table (`make headroom` at ss_cold) reads 122 mV of
Vds - Vdsat at least and 0.84 V across RL. The corner crossings, the attempts
made at them and what one of them still misses are in doc/design_notes.rst
and signoff/pending.

The models sign-off run takes about 7 minutes on 8 cores, of which the three
planted faults take 6 (the layout fault remakes the layout and extraction at
every corner), and the core's run under 2 minutes, most of it DRC. The longest
single run, the system transient on the extracted core, takes 28 s of CPU at
ss_cold (`signoff sim` of system alone, one core), within the 3 minutes a
corner. `.ci/run` on a clean clone with an empty HOME spent 490 s in `make
test` on 8 cores, after the package installation.

Open items, each with its reason, are in `signoff/pending`. The design review
cases and where each stands are in `doc/design_review.rst`, and the design
failures met so far with their fixes in `doc/design_notes.rst`.

## Commands

    make          # each bench once at the typical corner, printing its figures
    make test     # the layout and its extraction, the project's tests, the model's testbench, then signoff run on every configuration in signoff/

`make CORNER=ss_cold sparam` runs one bench at another corner, `make model`
the model bench. `make layout` draws the core into build/gds, `make extract`
writes its extraction, the leg totals and the project's own extracted netlist
into build/extract, and `make model-test` lints the model with Verilator and
runs its self-checking testbench in Icarus. Outside CI, `make crossings` runs
the powered benches at the corner crossings, `make headroom` the headroom
table from the schematic, `make linearity` the compression points at tt, and
`make plots` the datasheet's curves (one `signoff sim` at tt, drawn by
gnuplot) and the layout picture. `tclsh scripts/datasheet.tcl
build/signoff/cavrin/spec/values.csv doc/datasheet_table.rst NAME` writes the
datasheet's table from a sign-off run. CI runs `.ci/run`, which installs the
Debian packages it needs (tcl, tcllib, make, patch, gnuplot-nox) and calls
`make test`.

The project needs `signoff`, the sign-off command installed on the machine,
with ngspice 45, Magic 8.3, Icarus Verilog 13, Verilator 5 and the sky130A PDK
under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands
in `signoff/pending` with its reason, which `make test` prints.

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit for each block |
| layout/ | one Magic Tcl script for each drawn piece and one for the core that places them |
| benches/ | plain ngspice testbenches, one for each bench of the sign-off configuration; benches/model holds the model bench's block decks |
| model/ | the real-number SystemVerilog model and the harness that the model bench compiles |
| scripts/ | Tcl post-processing of the benches (worst S11, S21, mu, NF, transient gain, settling, compression), the model bench, the core's extraction, leg totals and own extracted netlist, the system bench's envelope generator, the plots and the datasheet's table, the layout picture |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | the project's own tests (`tclsh tests/all.tcl`), the model's testbench in tests/model, their inputs in tests/cases and planted faults in tests/faults |
| doc/ | datasheet, design review table, design notes and the plots |
