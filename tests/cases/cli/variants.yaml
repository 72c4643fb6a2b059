# A designer's variants file, valid: two mirrors at sizes of their own (not the
# table's), under a reference current of their own.  The command-line tests break
# it one key at a time.
cell: mirror
conditions: {iref: 5.0e-7}
variants:
  big: {kind: nfet, w: 3, l: 8, nf: 2, n: 6}
  wide_p: {kind: pfet, w: 10, l: 4, n: 2}
