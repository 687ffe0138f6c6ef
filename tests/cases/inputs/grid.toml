# Lengths on the 5 nm grid. A value within 1e-6 nm of a grid point is stored as that grid point;
# a value further off is refused.

[[accepted]]
id = "length text a hair above the grid"
kind = "Mosfet"
arguments = { length = "0.1550000001um" }
stored = { length = { um = 0.155 } }
spice = ["l=0.155"]

[[accepted]]
id = "length um a hair above the grid"
kind = "Mosfet"
arguments = { length = { um = 0.1550000001 } }
stored = { length = { um = 0.155 } }
spice = ["l=0.155"]

[[accepted]]
id = "length nm a hair above the grid"
kind = "DifferentialPair"
arguments = { length = { nm = 155.0000001 } }
stored = { length = { um = 0.155 } }
spice = ["l=0.155"]

[[accepted]]
id = "width um a hair below the grid"
kind = "Mosfet"
arguments = { width = { um = 0.4249999999 } }
stored = { width = { um = 0.425 } }
spice = ["w=0.425"]

[[accepted]]
id = "length um from a sum"
kind = "Mosfet"
arguments = { length = { um = 0.30000000000000004 } }
stored = { length = { um = 0.3 } }
spice = ["l=0.3"]

[[accepted]]
id = "width nm just inside the tolerance"
kind = "Mosfet"
arguments = { width = { nm = 1000.0000009 } }
stored = { width = { um = 1 } }

[[accepted]]
id = "mim unit size a hair above the grid"
kind = "MimArray"
arguments = { unit_size = { um = 4.0000000001 } }
stored = { unit_size = { um = 4 } }
spice = ["w=4 l=4"]

[[accepted]]
id = "mirror length text a hair below the grid"
kind = "MirrorArray"
arguments = { length = "0.9999999999um" }
stored = { length = { um = 1 } }

[[refused]]
id = "width nm just past the tolerance"
kind = "Mosfet"
arguments = { width = { nm = 1000.0000011 } }
says = ["width", "off the 5 nm grid", "0.42 to 100 um in 5 nm steps"]

[[refused]]
id = "length text off the grid by a tenth of a picometre"
kind = "Mosfet"
arguments = { length = "0.1550001um" }
says = ["length", "0.1550001 um", "off the 5 nm grid", "0.15 to 20 um in 5 nm steps"]

[[refused]]
id = "length um off the grid"
kind = "Mosfet"
arguments = { length = { um = 0.152 } }
says = ["length", "0.152 um", "off the 5 nm grid"]

[[refused]]
id = "length nm off the grid by half a step"
kind = "DifferentialPair"
arguments = { length = { nm = 157.5 } }
says = ["length", "0.1575 um", "off the 5 nm grid"]

[[refused]]
id = "mim unit size off the grid"
kind = "MimArray"
arguments = { unit_size = "4.001um" }
says = ["unit_size", "4.001 um", "off the 5 nm grid", "2 to 30 um in 5 nm steps"]
