* A netlist written for tests/test_tune.py: a subcircuit that is not lna_core.
.subckt other a b
R1 a b 1k
.ends other
