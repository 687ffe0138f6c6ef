# Lengths as text: ASCII digits, an optional decimal fraction and the unit um or nm, matched whole.
# { um = x } and { nm = x } stand for um(x) and nm(x); a bare TOML number has no unit.

[[refused]]
id = "width with a full-width digit"
kind = "Mosfet"
arguments = { width = "２um" }
says = ["width", "'２um'", "ASCII digits", "0.42 to 100 um"]

[[refused]]
id = "width with a plus sign"
kind = "Mosfet"
arguments = { width = "+2um" }
says = ["width", "'+2um'", "without sign, exponent or spaces", "0.42 to 100 um"]

[[refused]]
id = "width with a minus sign"
kind = "Mosfet"
arguments = { width = "-2um" }
says = ["width", "'-2um'", "without sign", "0.42 to 100 um"]

[[refused]]
id = "width in u"
kind = "Mosfet"
arguments = { width = "2u" }
says = ["width", "'2u'", "the unit um or nm", "0.42 to 100 um"]

[[refused]]
id = "length in n"
kind = "Mosfet"
arguments = { length = "150n" }
says = ["length", "'150n'", "the unit um or nm", "0.15 to 20 um"]

[[refused]]
id = "width with a final newline"
kind = "Mosfet"
arguments = { width = "2um\n" }
says = ["width", "'2um\\n'", "without sign, exponent or spaces", "0.42 to 100 um"]

[[refused]]
id = "width with a leading space"
kind = "Mosfet"
arguments = { width = " 2um" }
says = ["width", "' 2um'", "spaces"]

[[refused]]
id = "width with a final space"
kind = "Mosfet"
arguments = { width = "2um " }
says = ["width", "'2um '", "spaces"]

[[refused]]
id = "width with a space before the unit"
kind = "Mosfet"
arguments = { width = "2 um" }
says = ["width", "'2 um'", "spaces"]

[[refused]]
id = "width with an exponent"
kind = "Mosfet"
arguments = { width = "1e0um" }
says = ["width", "'1e0um'", "exponent"]

[[refused]]
id = "width with a point and no fraction"
kind = "Mosfet"
arguments = { width = "2.um" }
says = ["width", "'2.um'", "optional decimal fraction"]

[[refused]]
id = "width with a fraction and no whole part"
kind = "Mosfet"
arguments = { width = ".5um" }
says = ["width", "'.5um'", "optional decimal fraction"]

[[refused]]
id = "width with the unit in capitals"
kind = "Mosfet"
arguments = { width = "2UM" }
says = ["width", "'2UM'", "the unit um or nm"]

[[refused]]
id = "mim unit size with a full-width digit"
kind = "MimArray"
arguments = { unit_size = "８um" }
says = ["unit_size", "'８um'", "ASCII digits", "2 to 30 um"]

[[refused]]
id = "pair length with a final newline"
kind = "DifferentialPair"
arguments = { length = "0.5um\n" }
says = ["length", "'0.5um\\n'", "0.15 to 20 um"]

[[refused]]
id = "width of 62 characters"
kind = "Mosfet"
arguments = { width = { repeat = "1", times = 60, after = "mm" } }
says = ["width", "'1111111111111111111111111111111111111111'... (62 characters)", "0.42 to 100 um"]

# Bare numbers
[[refused]]
id = "width as a bare float"
kind = "Mosfet"
arguments = { width = 2.0 }
says = ["width", "2.0 has no unit", "0.42 to 100 um"]

[[refused]]
id = "width as a bare whole number"
kind = "Mosfet"
arguments = { width = 2 }
says = ["width", "2 has no unit", "0.42 to 100 um"]

# Not finite
[[refused]]
id = "width as a bare nan"
kind = "Mosfet"
arguments = { width = nan }
says = ["width", "nan", "0.42 to 100 um"]

[[refused]]
id = "width as a bare inf"
kind = "Mosfet"
arguments = { width = inf }
says = ["width", "inf", "0.42 to 100 um"]

[[refused]]
id = "width of nan um"
kind = "Mosfet"
arguments = { width = { um = nan } }
says = ["width", "nan um is not a finite length", "0.42 to 100 um"]

[[refused]]
id = "width of inf um"
kind = "Mosfet"
arguments = { width = { um = inf } }
says = ["width", "inf um is not a finite length", "0.42 to 100 um"]

[[refused]]
id = "length of minus inf um"
kind = "Mosfet"
arguments = { length = { um = -inf } }
says = ["length", "-inf um is not a finite length", "0.15 to 20 um"]

[[refused]]
id = "length of nan nm"
kind = "DifferentialPair"
arguments = { length = { nm = nan } }
says = ["length", "nan um is not a finite length", "0.15 to 20 um"]

[[refused]]
id = "mim unit size of inf um"
kind = "MimArray"
arguments = { unit_size = { um = inf } }
says = ["unit_size", "inf um is not a finite length", "2 to 30 um"]

[[refused]]
id = "width as text nan"
kind = "Mosfet"
arguments = { width = "nanum" }
says = ["width", "'nanum'", "0.42 to 100 um"]

# Just inside
[[accepted]]
id = "width as whole um text"
kind = "Mosfet"
arguments = { width = "2um" }
stored = { width = { um = 2 } }

[[accepted]]
id = "width as um text at the lower limit"
kind = "Mosfet"
arguments = { width = "0.42um" }
stored = { width = { um = 0.42 } }

[[accepted]]
id = "width as nm text at the lower limit"
kind = "Mosfet"
arguments = { width = "420nm" }
stored = { width = { um = 0.42 } }

[[accepted]]
id = "width as um text at the upper limit"
kind = "Mosfet"
arguments = { width = "100um" }
stored = { width = { um = 100 } }

[[accepted]]
id = "width as nm text with a fraction"
kind = "Mosfet"
arguments = { width = "425.0nm" }
stored = { width = { um = 0.425 } }

[[accepted]]
id = "length as um text at the lower limit"
kind = "DifferentialPair"
arguments = { length = "0.15um" }
stored = { length = { um = 0.15 } }

[[accepted]]
id = "length as nm text at the upper limit"
kind = "Mosfet"
arguments = { length = "20000nm" }
stored = { length = { um = 20 } }

[[accepted]]
id = "mim unit size as um text"
kind = "MimArray"
arguments = { unit_size = "9.6um" }
stored = { unit_size = { um = 9.6 } }

[[accepted]]
id = "width of a finite um"
kind = "Mosfet"
arguments = { width = { um = 1.5 } }
stored = { width = { um = 1.5 } }
