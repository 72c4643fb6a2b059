# Variant `big` is listed twice (line 5): the second must not silently replace the first.
cell: mirror
variants:
  big: {kind: nfet, w: 3, l: 8, nf: 2, n: 6}
  big: {kind: nfet, w: 3, l: 8, nf: 2, n: 8}
