* a capacitor with one node
.subckt three_fields DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 2e-15
Cw1 DB S 2e-15
Cw2 GA B 2e-15
Cw3 GB B 2e-15
Cw4 DA 1e-15
.ends three_fields

* a capacitor with a multiplier
.subckt five_fields DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 2e-15
Cw1 DB S 2e-15
Cw2 GA B 2e-15
Cw3 GB B 2e-15
Cw4 DA DB 1e-15 m=2
.ends five_fields

* a value that is no number
.subckt not_a_number DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 2e-15
Cw1 DB S 2e-15
Cw2 GA B 2e-15
Cw3 GB B 2e-15
Cw4 DA DB one
.ends not_a_number

* a value with a suffix SPICE does not know
.subckt unknown_suffix DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 2e-15
Cw1 DB S 2e-15
Cw2 GA B 2e-15
Cw3 GB B 2e-15
Cw4 DA DB 1.2x
.ends unknown_suffix

* a negative value
.subckt negative DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 2e-15
Cw1 DB S 2e-15
Cw2 GA B 2e-15
Cw3 GB B 2e-15
Cw4 DA DB -1e-15
.ends negative

* a capacitor from DA to itself
.subckt same_node DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 2e-15
Cw1 DB S 2e-15
Cw2 GA B 2e-15
Cw3 GB B 2e-15
Cw4 DA DA 1e-15
.ends same_node

* an inductor
.subckt inductor DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 2e-15
Cw1 DB S 2e-15
Cw2 GA B 2e-15
Cw3 GB B 2e-15
L0 DA DB 1n
.ends inductor

* a card inside the subcircuit
.subckt param_card DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 2e-15
Cw1 DB S 2e-15
Cw2 GA B 2e-15
Cw3 GB B 2e-15
.param scale=2
.ends param_card

* a subcircuit closed under another name
.subckt other_ends DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 DB GB S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 DA S 2e-15
Cw1 DB S 2e-15
Cw2 GA B 2e-15
Cw3 GB B 2e-15
.ends three_fields
