# The second variant is indented one space too far (line 5).
cell: mirror
variants:
  big: {kind: nfet, w: 3, l: 8, nf: 2, n: 6}
   wide_p: {kind: pfet, w: 10, l: 4, n: 2}
