.subckt esd_bus VDD VSS VDDP VSSP VDDC VSSC

* each leg is one diode's contacts and fingers plus its rail bus to the clamp at the vdd and vss
* pins, at the high-end values of the kit's extraction rules: licon 840 ohm on p+ and 280 ohm on
* n+, mcon 23, via 15, via2 and via3 8, via4 0.891 ohm each, met1 0.145, met4 0.056, met5 0.036 ohm/sq
* junction stripes are 0.65 um wide with two licon columns at 0.34 um pitch (47 per 16 um column)
* and one mcon column at 0.36 um pitch; tap stripes sit between them, with four licon and two mcon
* columns on n+, six and three on p+; met1 fingers are 0.5 um wide, fed from one end: rs l / (3 w n)
* each leg climbs to met4 and met5 through a 10 x 10 um via stack at both ends:
* 15/961 + 8/625 + 8/625 + 0.891/36 = 0.066 ohm a stack
* well spreading is left out: its low-injection bound (well sheet x 0.27 um gap / facing length)
* is 0.95 ohm for dp1 and 6.8 ohm for dn1, but at 1.33 A the injected carriers far exceed the well
* doping and no kit figure covers that, so these legs are a lower bound on the silicon
* the pad legs come to 1.37 ohm (ps) and 1.60 ohm (nd), four to five times the 0.35 ohm path
* budget: at the planned diode capacitance the licon count alone exceeds it

* vddp, dp1 to the vdd pin
*   p+ licon 840/1128 = 0.745, mcon 23/528 = 0.044, fingers 0.145*16/(3*0.5*12) = 0.129
*   n+ tap licon 280/2444 = 0.115, mcon 23/1144 = 0.020, fingers over 13 taps = 0.119
*   two stacks 0.132, bus met4 || met5 20 um wide and 60 um long = 0.066
* vssp, dn1 to the vss pin
*   n+ licon 280/512 = 0.547, mcon 23/248 = 0.093, fingers 0.145*11/(3*0.5*8) = 0.133
*   p+ tap licon 840/1728 = 0.486, mcon 23/837 = 0.027, fingers over 9 taps = 0.118
*   two stacks 0.132, bus as vddp = 0.066
* vddc, dp2 to the vdd pin
*   p+ licon 840/658 = 1.277, mcon 23/308 = 0.075, fingers 0.145*16/(3*0.5*7) = 0.221
*   n+ tap licon 280/1504 = 0.186, mcon 23/704 = 0.033, fingers over 8 taps = 0.193
*   two stacks 0.132, bus met4 || met5 20 um wide and 200 um long = 0.219
* vssc, dn2 to the vss pin
*   n+ licon 280/328 = 0.854, mcon 23/156 = 0.147, fingers 0.145*14/(3*0.5*4) = 0.338
*   p+ tap licon 840/1230 = 0.683, mcon 23/585 = 0.039, fingers over 5 taps = 0.271
*   two stacks 0.132, bus as vddc = 0.219
rvddp VDDP VDD 1.37
rvssp VSSP VSS 1.60
rvddc VDDC VDD 2.34
rvssc VSSC VSS 2.68
.ends esd_bus
