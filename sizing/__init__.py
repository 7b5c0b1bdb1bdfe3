"""Sizing by minimum noise measure for nestmatch_lna (the specification's section 2).

Modules:
  kit      the kit header, the run folder's start-up file, the nfet_01v8 instance line, RG's estimate
  rf       Touchstone I/O, stability, MAG/MSG, noise measure, NF from noise parameters, noise fit
  spice    running ngspice in a run folder and reading what it prints
  sweep    the noise-measure sweep of nfet_01v8 at 2.44 GHz
  stage1   the input stage's NF at a 50 ohm source against CEX1 (DR-8)
  report   doc/sizing.md and doc/sizing_contour.png
  run      the command behind `make sizing`
"""
