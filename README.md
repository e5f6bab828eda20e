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

RESULTS_TABLE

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
