.subckt line70 A B VSS

* tau of 44 ps with the drawn pad pair and the amplifier behind the line holds the worst S11
* of the band at ss and at ff, 85 C; rtotal gives 0.20 dB of loss at 3 GHz between 70 ohm
* terminations (tests/line70.test runs it)
.param z0=70 tau=44p rtotal=3.2 sections=12
.param lsection={z0*tau/sections} csection={tau/z0/sections} rsection={rtotal/sections}

c0 A VSS {csection/2}
r1 A m1 {rsection}
l1 m1 n1 {lsection}
c1 n1 VSS {csection}
r2 n1 m2 {rsection}
l2 m2 n2 {lsection}
c2 n2 VSS {csection}
r3 n2 m3 {rsection}
l3 m3 n3 {lsection}
c3 n3 VSS {csection}
r4 n3 m4 {rsection}
l4 m4 n4 {lsection}
c4 n4 VSS {csection}
r5 n4 m5 {rsection}
l5 m5 n5 {lsection}
c5 n5 VSS {csection}
r6 n5 m6 {rsection}
l6 m6 n6 {lsection}
c6 n6 VSS {csection}
r7 n6 m7 {rsection}
l7 m7 n7 {lsection}
c7 n7 VSS {csection}
r8 n7 m8 {rsection}
l8 m8 n8 {lsection}
c8 n8 VSS {csection}
r9 n8 m9 {rsection}
l9 m9 n9 {lsection}
c9 n9 VSS {csection}
r10 n9 m10 {rsection}
l10 m10 n10 {lsection}
c10 n10 VSS {csection}
r11 n10 m11 {rsection}
l11 m11 n11 {lsection}
c11 n11 VSS {csection}
r12 n11 m12 {rsection}
l12 m12 B {lsection}
c12 B VSS {csection/2}
.ends line70
