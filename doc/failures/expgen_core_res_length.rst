Drawn core resistors read back 8 % short
========================================

The first drawing of the generator core gave each res_high_po unit a
poly.res marker of 1.84 um, on the expectation that Magic extracts a body
0.16 um longer than its marker. LVS (``signoff extract`` on
``signoff/expgen_core.toml``) then found R_P at L = 46 against 50 in the
schematic, and R1 and R2 at L = 7.36 against 8.

The unit heads copy Magic's own res_high_po generator, whose licon slots start
at the edge of the marker. With that head Magic extracts the marker at its
drawn length, so nothing is added.

Fix: the marker is drawn at l = 2 um. The same command then matched every
device, and ``signoff run signoff/expgen_core.toml --only drc,lvs,pex`` passed.
