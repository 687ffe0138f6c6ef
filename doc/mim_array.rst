MIM capacitor array
===================

``MimArray`` draws the filter's floating capacitors C1 and C2 from square ``sky130_fd_pr__cap_mim_m3_1`` units.
The reference cell ``mim_c1c2`` is the size the architecture plans: ratios 1:2 with six units for C1 and twelve
for C2, each unit 9.6 um square, on a grid of 3 by 6 active units inside a ring of dummy units (5 by 8 in all,
95.9 um by 79.3 um).

Placement and wiring
--------------------

- Each capacitor is split into halves A (top plate on Pk) and B (top plate on Nk), so both wires of BP and LP
  carry the same bottom-plate parasitic.
- Every unit and its point mirror about the array's centre belong to one capacitor, one unit of each half, so each
  capacitor has its centroid at the centre. The pairs are interleaved so that no capacitor gathers in a block, a
  row or a column.
- A channel under every row and over the top row carries one met2 bus per net. A bottom plate drops by a met3 stub
  and via2 onto its bus in the channel below, and a top plate rises by met4, via3, a met3 landing and via2 onto its
  bus in the channel above. Met1 straps at the left join the buses of each net.
- The buses run DUM, P1, N1, DUM, P2, N2, DUM from the bottom up. With one bus per net, N1 ran beside P2, and the
  extraction of a scratch build of the same cell by ``signoff`` gave 68.6 fF between them and 34.4 fF against 12.7 fF from P1 and N1 to the substrate. The dummy
  buses between the capacitors cost 0.84 um of channel height per capacitor.

Extracted parasitics
--------------------

From ``signoff run signoff/primitives.toml`` at commit e5e63bd (Magic, capacitance only), next to the model's
190 fF per unit at tt (2 fF/um² over (9.6 + 0.15) um squared):

===================== =========== ==================================================
Nets                  Capacitance Note
===================== =========== ==================================================
P1 to N1              115.4 fF    in parallel with C1 (1.141 pF drawn), 10.1 %
P2 to N2              172.3 fF    in parallel with C2 (2.282 pF drawn), 7.5 %
P1, N1 to substrate   12.8, 12.9 fF
P2, N2 to substrate   19.9, 19.9 fF
P1 to P2, N1 to N2    4.6, 4.7 fF
P1 to N2, N1 to P2    3.4, 3.3 fF
Pk or Nk to DUM       71.0 to 76.9 fF
===================== =========== ==================================================

The wiring in parallel with each capacitor moves C2/C1 from 2 to about 1.95, which raises Q by about 1.2 %, so
the sizing must take C1 and C2 from the extracted netlist. Each half sees the same load to the substrate and to
DUM within 1.6 %.
