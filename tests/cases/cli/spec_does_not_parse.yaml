# A mirror table whose conditions.corners (line 6) lacks its closing bracket; YAML
# notices at the colon of the next line: line 7, column 8.
cell: mirror
conditions:
  supply: 3.3
  corners: [tt, ss, ff
  temps: [-40, 27, 100]
