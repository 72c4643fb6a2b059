"""avid-cells: layout primitives and blocks for SKY130 thick-oxide (g5v0d10v5) devices.

Data flows one way: parameters -> devices -> primitives -> blocks -> GDS -> sign-off
-> figures -> spec verdicts.  Each stage lives in its own sub-package.
"""

__version__ = "0.1.0.dev0"
