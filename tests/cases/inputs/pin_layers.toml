# pin_layers given as a sequence of (port, layer) pairs names each port once.

[[refused]]
id = "mosfet port twice"
kind = "Mosfet"
arguments = { pin_layers = [["D", "met2"], ["D", "met3"]] }
says = ["pin_layers", "port 'D' twice", "one layer for each port"]

[[refused]]
id = "mosfet port twice on one layer"
kind = "Mosfet"
arguments = { pin_layers = [["G", "met3"], ["S", "met2"], ["G", "met3"]] }
says = ["pin_layers", "port 'G' twice"]

[[refused]]
id = "pair port twice"
kind = "DifferentialPair"
arguments = { pin_layers = [["S", "met2"], ["S", "met3"]] }
says = ["pin_layers", "port 'S' twice"]

[[refused]]
id = "mirror port twice"
kind = "MirrorArray"
arguments = { pin_layers = [["G", "met3"], ["G", "met4"]] }
says = ["pin_layers", "port 'G' twice"]

[[refused]]
id = "mim port twice"
kind = "MimArray"
arguments = { pin_layers = [["P1", "met4"], ["P1", "met3"]] }
says = ["pin_layers", "port 'P1' twice"]

[[refused]]
id = "port of 45 characters"
kind = "Mosfet"
arguments = { pin_layers = [["P23456789012345678901234567890123456789012345", "met2"]] }
says = ["pin_layers", "'P234567890123456789012345678901234567890'... (45 characters)", "D G S B"]

[[accepted]]
id = "mosfet ports once each as pairs"
kind = "Mosfet"
arguments = { pin_layers = [["D", "met2"], ["G", "met3"], ["B", "met1"]] }
stored = { pin_layers = [["D", "met2"], ["G", "met3"], ["B", "met1"]] }

[[accepted]]
id = "mim ports once each as pairs"
kind = "MimArray"
arguments = { pin_layers = [["P1", "met4"], ["N1", "met4"]] }
stored = { pin_layers = [["P1", "met4"], ["N1", "met4"]] }

[[accepted]]
id = "pair sides once each as pairs"
kind = "DifferentialPair"
arguments = { pin_layers = [["DA", "met3"], ["DB", "met3"]] }
stored = { pin_layers = [["DA", "met3"], ["DB", "met3"]] }

[[accepted]]
id = "mosfet ports as a map"
kind = "Mosfet"
arguments = { pin_layers = { D = "met3", G = "met2" } }
stored = { pin_layers = { D = "met3", G = "met2" } }
