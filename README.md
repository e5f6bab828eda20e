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
VDD --- rail_clamp (RC trigger, three inverters, 6000 um NMOS) --- VSS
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
| VSSO | ground of the output buffer's sink and its decoupling, bonded apart from VSS |

The results below hold with 0.25 nH on each ground bond. Both bonds anywhere
within 0.1 to 0.5 nH keep mu above 1, but not every other row. With 0.5 nH on
VSS and 0.1 nH on VSSO the low-range gain falls below its -3 dB limit at the
fast, hot, low-supply corner, and the high-range S11 is worse than its listed
worst figure.

## Results

Every figure below is from one sign-off run of the merged design on commit
0114050 (`signoff run signoff/cavrin.toml`, SIGNOFF OPEN with only the items in
`signoff/pending` open, 21 minutes on six cores, of which the four planted
faults took 19), the noise figure also from `signoff run
signoff/cavrin_core.toml` (SIGNOFF OPEN on the nf row, with DRC and LVS of the
core and its four pieces clean). "Extracted" means the core from its own
extraction with the rest of the IP from schematics. The RF rows and the
clamp's ramp row are judged on 45 grid points (five process and passive
corners, -40, 27 and 85 C, 1.62, 1.8 and 1.98 V), the ESD rows at every
corner at -40 and 85 C. A grid point is written as corner, temperature and
supply; ff_cold is ff with res and cap high, ff_hot ff with them low, ss_cold
ss with them high, ss_hot ss with them low. Every bench feeds VDD through
0.2 ohm and 1 nH and each ground pin through 0.05 ohm and 0.25 nH.

| row | limit | tt, 27 C, 1.8 V | worst (grid point) | status |
|---|---|---|---|---|
| S11 0.5 to 3 GHz, high range | at most -8 dB | -12.1 dB | -7.34 dB (ff_cold, 85 C, 1.62 V) | unmet at 2 of 45 points, pending |
| S11 0.5 to 3 GHz, low range | at most -8 dB | -10.8 dB | -8.26 dB (ff_cold, 85 C, 1.62 V) | met |
| S21 at 2 GHz, high range | at least 9 dB | 12.9 dB | 9.66 dB (ff_hot, 85 C, 1.62 V) | met |
| S21 at 2 GHz, low range | -3 to +3 dB | 0.47 dB | -2.44 dB (ff_hot, 85 C, 1.62 V), 1.96 dB (ss_cold, 27 C, 1.98 V) | met |
| NF at 2 GHz, high range | at most 5 dB | 4.12 dB | 5.40 dB (ff_hot, 85 C, 1.62 V) | unmet at 4 of 45 points, pending |
| mu 0.1 to 10 GHz, both ranges | above 1 | 1.21 | 1.11 (ff_hot, -40 C, 1.98 V) | met |
| mu with 0.5 nH on VSS and VSSO (project rows) | above 1 | | 1.05 (ff_hot, -40 C, 1.98 V) | met |
| gate peak, PS zap (project row esd_gate_ps) | at most 3.6 V | 2.56 to 2.96 V | 3.10 V (ss_cold, 85 C) | met |
| gate peak, ND zap (project row esd_gate_nd) | at most 3.6 V | 2.61 to 3.16 V | 3.29 V (ss_cold, 85 C) | met |
| rail peak, PS and ND (project rows) | at most 3.6 V | | 1.94 V (PS, ff_cold, -40 C) | met |
| oxide peak, PS and ND (project rows) | at most 3.6 V | | 3.29 V (ND, ss_cold, 85 C) | met |
| every node before the zap (project rows) | at most 10 mV | 0 V | 0 V | met |
| clamp leakage | at most 5 uA | | 0.033 uA (ff_hot, 85 C, 1.98 V) | met |
| clamp current during the 10 us ramp | at most 10 uA | 3.87 uA | 4.91 uA (ss_cold, -40 C, 1.98 V) | met |
| power, larger range | at most 25 mW | 22.4 mW | | met |
| transient gain, high range | at least 9 dB | 12.9 dB | 10.7 dB (ff_hot) | met |
| transient gain, low range | -3 to +3 dB | 0.45 dB | -1.49 dB (ff_hot), 1.49 dB (ss_cold) | met |
| high-range S21, 30 mismatch samples at tt | at least 9 dB | | 12.2 dB | met |
| S11 at 2 GHz, high range (project row) | at most -20 dB | -25.2 dB | | met |
| model gain against the transistors | at most 0.5 dB | 0.20 / 0.27 dB | 0.26 dB (ff_cold, high), 0.36 dB (ff_hot, low) | met (model and extracted) |

The locked esd_ps and esd_nd rows are refused by signoff, because their
corners set a supply that the unpowered decks never use, and the project rows
esd_gate_ps and esd_gate_nd judge the same figures (a 'tool:' row in
signoff/pending). The low-range mismatch rows now run at the low range's two
worst grid points (ff_hot, 85 C, 1.62 V and ss_cold, 27 C, 1.98 V); the run
above still ran them at the corners' own pairing (-1.84 to -1.13 dB at ff_hot,
0.57 to 2.03 dB at ss_cold), and the sign-off run of `.ci/run` on the clean
clone of commit d1b4ca7 read -2.83 to -2.11 dB and 1.15 to 2.45 dB at the two
grid points, both met.

Stability over the package comes from a separate ground pin for the buffer
(VSSO). The bias is a constant-gm loop inside the NMOS mirror fed by IBIAS,
so M1's gm follows 1/R of the poly and VCAS is referred to VSS; `make
headroom` holds every 1.62 V grid point (125.7 mV of Vds - Vdsat at least,
schematic). The clamp has a three-stage driver. The supply must rise from
0 V to VDD in 5 us or longer, the shortest ramp that keeps the clamp off at
its longest RC with fast devices. A faster ramp fires the clamp, which then
oscillates with the supply package and drives VDD far above 1.98 V. The ESD
legs total
2.35, 2.97, 3.03 and 3.56 ohm (pad VDD and VSS, core VDD and VSS), counted to
the clamp's fingers with 1.2 ohm a diode. What is still open, each with its
reason and best figure, is in `signoff/pending`: the high-range S11 and the
noise figure at the hot, fast, low-supply grid points, the budgets, the gate
with every leg at 1.5 times its total, the current density of the pad pair's
stripes and taps in the zap, and the model's later step.

`.ci/run` on a clean clone of commit d1b4ca7 with an empty HOME passed in
1289 s of `make test` on 8 cores (both configurations SIGNOFF OPEN with only
pending items open, four of four faults caught in 898 s), with the same
figures as the run above.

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
build/signoff/cavrin/spec/values.csv signoff/pending doc/datasheet_table.rst NAME` writes the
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
