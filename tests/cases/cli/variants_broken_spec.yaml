# Valid itself, but its table (a path relative to this file) does not parse.
cell: mirror
spec: spec_does_not_parse.yaml
variants:
  big: {kind: nfet, w: 3, l: 8, nf: 2, n: 6}
