.subckt ideal_biquad inp inn outp outn hpp hpn bpp bpn cm
* Each G element is one simple pair, of differential transconductance G into a floating load. A pair that adds
* its input to the node has the output wires swapped.

* OTA 1 ONTO HP, IN ADDED AND LP SUBTRACTED
G1in hpn hpp inp inn {g1}
G1lp hpp hpn outp outn {g1}

* OTA 2 ONTO HP, BP ADDED AND HP SUBTRACTED
G2bp hpn hpp bpp bpn {g2}
G2hp hpp hpn hpp hpn {g2}

* OTA 3 ONTO BP AND OTA 4 ONTO LP
G3 bpp bpn hpp hpn {g3}
G4 outp outn bpp bpn {g4}

* INTEGRATING CAPACITORS
C1 bpp bpn {c1}
C2 outp outn {c2}

* COMMON-MODE FEEDBACK
Gcmhpp hpp 0 hpp cm {gcm/2}
Gcmhpn hpp 0 hpn cm {gcm/2}
Gcmhnp hpn 0 hpp cm {gcm/2}
Gcmhnn hpn 0 hpn cm {gcm/2}
Gcmbpp bpp 0 bpp cm {gcm/2}
Gcmbpn bpp 0 bpn cm {gcm/2}
Gcmbnp bpn 0 bpp cm {gcm/2}
Gcmbnn bpn 0 bpn cm {gcm/2}
Gcmlpp outp 0 outp cm {gcm/2}
Gcmlpn outp 0 outn cm {gcm/2}
Gcmlnp outn 0 outp cm {gcm/2}
Gcmlnn outn 0 outn cm {gcm/2}
.ends ideal_biquad
