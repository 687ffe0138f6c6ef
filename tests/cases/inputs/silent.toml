# Inputs that were once taken without a word: rows beside a pattern, ratios without an order, and
# pin layers of ports a cell lacks. A set is written { set = [...] }.

[[refused]]
id = "mirror rows beside a one-row pattern"
kind = "MirrorArray"
arguments = { ratios = [1, 6], rows = 3, pattern = "D2221222D" }
says = ["rows = 3 disagrees with pattern = 'D2221222D'", "1 row(s)", "rows left out or equal"]

[[refused]]
id = "mirror one row beside a three-row pattern"
kind = "MirrorArray"
arguments = { ratios = [2, 2, 2], rows = 1, pattern = "D12D/D33D/D21D" }
says = ["rows = 1 disagrees", "3 row(s)"]

[[refused]]
id = "mirror ratios as a set"
kind = "MirrorArray"
arguments = { ratios = { set = [6, 1] } }
says = ["ratios", "must be a tuple or list", "order of the ports"]

[[refused]]
id = "mirror ratios as a map"
kind = "MirrorArray"
arguments = { ratios = { first = 1, second = 6 } }
says = ["ratios", "must be a tuple or list"]

[[refused]]
id = "mim ratios as a set"
kind = "MimArray"
arguments = { ratios = { set = [2, 1] } }
says = ["ratios", "is not a tuple"]

[[refused]]
id = "pin layers as a set of pairs"
kind = "Mosfet"
arguments = { pin_layers = { set = [["D", "met2"], ["G", "met3"]] } }
says = ["pin_layers", "is a set, which has no order"]

[[refused]]
id = "mim pin layer of a body it lacks"
kind = "MimArray"
arguments = { pin_layers = { B = "met1" } }
says = ["pin_layers", "port 'B', which the cell does not have", "P1 N1 P2 N2 DUM"]

[[refused]]
id = "mosfet pin layer of a pair's port"
kind = "Mosfet"
arguments = { ring = "none", pin_layers = { DA = "met2" } }
says = ["port 'DA', which the cell does not have", "D G S B"]

[[refused]]
id = "ring cell pin layer of a second gate"
kind = "GuardRing"
arguments = { ring = "ptap", pin_layers = { G2 = "met2" } }
says = ["port 'G2', which the cell does not have", "D G S B"]

[[refused]]
id = "pair pin layer of a single drain"
kind = "DifferentialPair"
arguments = { pin_layers = { D = "met3" } }
says = ["port 'D', which the cell does not have", "DA DB GA GB S B"]

[[refused]]
id = "mirror with a diode, pin layer of the input's own drain"
kind = "MirrorArray"
arguments = { diode = true, pin_layers = { D1 = "met2" } }
says = ["port 'D1', which the cell does not have", "G D2 S B"]

[[accepted]]
id = "mirror rows taken from a three-row pattern"
kind = "MirrorArray"
arguments = { ratios = [2, 2, 2], pattern = "D12D/D33D/D21D" }
stored = { rows = 3, pattern = "D12D/D33D/D21D", ratios = [2, 2, 2] }

[[accepted]]
id = "mirror rows equal to the pattern's"
kind = "MirrorArray"
arguments = { ratios = [2, 2, 2], rows = 3, pattern = "D12D/D33D/D21D" }
stored = { rows = 3 }

[[accepted]]
id = "mirror ratios as a list keep their order"
kind = "MirrorArray"
arguments = { ratios = [6, 1], placement = "interdigitated" }
stored = { ratios = [6, 1] }
spice = ["XM1U6F1 G G S B", "XM2U1F1 D2 G S B"]

[[accepted]]
id = "ringless mosfet keeps its body pin layer"
kind = "Mosfet"
arguments = { ring = "none", pin_layers = { B = "met2" } }
stored = { pin_layers = { B = "met2" } }
