* Ideal G-element biquad with the ports of the block. Every OTA has the transconductance g_code0 to g_code31 of the
* code on TRIM[4:0], and c1, c2 and gcm are those of ideal_biquad.
.subckt biquad inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd vss

* TRIM CODE AND G
* G is a function of the code and not a node, so the first Newton step, taken with every node at 0 V, already
* sees the G of code 0 and finds no singular matrix.
Bcode code vss V = u(v(trim0,vss) - v(vdd,vss)/2) + 2*u(v(trim1,vss) - v(vdd,vss)/2) + 4*u(v(trim2,vss) - v(vdd,vss)/2)
+ + 8*u(v(trim3,vss) - v(vdd,vss)/2) + 16*u(v(trim4,vss) - v(vdd,vss)/2)
.func g_of(code) {pwl(code, 0,{g_code0}, 1,{g_code1}, 2,{g_code2}, 3,{g_code3}, 4,{g_code4}, 5,{g_code5},
+ 6,{g_code6}, 7,{g_code7}, 8,{g_code8}, 9,{g_code9}, 10,{g_code10}, 11,{g_code11}, 12,{g_code12}, 13,{g_code13},
+ 14,{g_code14}, 15,{g_code15}, 16,{g_code16}, 17,{g_code17}, 18,{g_code18}, 19,{g_code19}, 20,{g_code20},
+ 21,{g_code21}, 22,{g_code22}, 23,{g_code23}, 24,{g_code24}, 25,{g_code25}, 26,{g_code26}, 27,{g_code27},
+ 28,{g_code28}, 29,{g_code29}, 30,{g_code30}, 31,{g_code31})}
Riref iref vss 10k

* OTA 1 ONTO HP, IN ADDED AND LP SUBTRACTED
* The input voltages are zero at the operating point, so each source linearises to G(code) and nothing from TRIM.
B1in hpn hpp I = g_of(v(code,vss))*v(inp,inn)
B1lp hpp hpn I = g_of(v(code,vss))*v(outp,outn)

* OTA 2 ONTO HP, BP ADDED AND HP SUBTRACTED
B2bp hpn hpp I = g_of(v(code,vss))*v(bpp,bpn)
B2hp hpp hpn I = g_of(v(code,vss))*v(hpp,hpn)

* OTA 3 ONTO BP AND OTA 4 ONTO LP
B3 bpp bpn I = g_of(v(code,vss))*v(hpp,hpn)
B4 outp outn I = g_of(v(code,vss))*v(bpp,bpn)

* INTEGRATING CAPACITORS
C1 bpp bpn {c1}
C2 outp outn {c2}

* COMMON-MODE FEEDBACK
Gcmhpp hpp vss hpp vcm {gcm/2}
Gcmhpn hpp vss hpn vcm {gcm/2}
Gcmhnp hpn vss hpp vcm {gcm/2}
Gcmhnn hpn vss hpn vcm {gcm/2}
Gcmbpp bpp vss bpp vcm {gcm/2}
Gcmbpn bpp vss bpn vcm {gcm/2}
Gcmbnp bpn vss bpp vcm {gcm/2}
Gcmbnn bpn vss bpn vcm {gcm/2}
Gcmlpp outp vss outp vcm {gcm/2}
Gcmlpn outp vss outn vcm {gcm/2}
Gcmlnp outn vss outp vcm {gcm/2}
Gcmlnn outn vss outn vcm {gcm/2}
.ends biquad
