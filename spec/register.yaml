# Everything the customer's requirements ask for (and what the project added to it),
# each with its state.  The rows are not listed here: every row of every table, and
# every limit of spec/origins.yaml whose cell has no table yet, is judged by
# avidcells/status.py from the figures.  Here stand the cells, views, benches, checks
# and planted faults.
#
# state: built      the item exists; `evidence` says where, and each piece is checked
#                   every time the list is made (a cell registered, a layout drawn, a
#                   bench deck on disk, a test function in a test file): a built item
#                   whose evidence is missing fails the list, it is never taken on trust
# state: not built  the item stands in the not-yet-met list CI prints, with `why`
#
# Evidence kinds: cell NAME (registered), layout NAME (the registered cell draws a
# layout), post NAME (its benches run after extraction), deck PATH (a bench deck),
# test FILE::FUNCTION (a test that plants or checks it), table NAME (spec/NAME.yaml).
#
# origin: requirements (cited by title and words in `cite`) or decision NAME (a design
# decision of spec/origins.yaml).

items:
  # --- the primitives
  - name: mirror
    what: cell
    origin: requirements
    cite: "the primitives: ratioed current mirrors with dummies"
    state: built
    evidence: {cell: mirror, layout: mirror, table: mirror}
  - name: quad
    what: cell
    origin: requirements
    cite: "the primitives: an interdigitated or common-centroid quad for four matched input devices"
    state: built
    evidence: {cell: quad, layout: quad, table: quad}
  - name: guard_ring
    what: cell
    origin: requirements
    cite: "the primitives: tap and n-well guard rings"
    state: built
    evidence: {cell: guard_ring, layout: guard_ring, table: guard_ring}
  - name: strap
    what: cell
    origin: requirements
    cite: "the primitives: routed straps"
    state: built
    evidence: {cell: strap, layout: strap, table: strap}
  - name: primitive xschem views
    what: view
    origin: requirements
    cite: "each primitive has an xschem symbol and schematic, so netgen can compare it"
    state: built
    evidence: {test: "tests/test_flow.py::test_every_default_variant_commits_its_xschem_views"}

  # --- the OTA and its twin
  - name: ota_sym schematic
    what: cell
    origin: requirements
    cite: "the symmetric OTA with gate-gate common-mode compensation, ported to 3.3 V"
    state: built
    evidence: {cell: ota_sym, table: ota_sym, test: "tests/test_ota_sym.py::test_both_otas_are_drawn_from_the_primitives"}
  - name: ota_twin schematic
    what: cell
    origin: requirements
    cite: "an uncompensated twin of the OTA from the same primitives"
    state: built
    evidence: {cell: ota_sym, test: "tests/test_ota_sym.py::test_the_netlists_hold_the_reference_circuit"}
  - name: Table 1 relations as code
    what: check
    origin: requirements
    cite: "the Table 1 relations as code; Gm and CMRR from them agree with ngspice within a factor of 2"
    state: built
    evidence: {test: "tests/test_ota_sym.py::test_table1_against_ngspice_within_a_factor_of_two"}
  - name: ota_sym layout
    what: view
    origin: requirements
    cite: "the full layout is assembled in klayout.db; the central block is laid out whole"
    state: not built
    why: the OTA exists at schematic level only
  - name: ota_twin layout
    what: view
    origin: requirements
    cite: "the twin, from the same primitives, is the reference of the margin row"
    state: not built
    why: the twin exists at schematic level only
  - name: ota_sym sign-off (DRC, LVS with pins and sizes, geometry, matching)
    what: check
    origin: requirements
    cite: "each layout has zero errors on the kit's full DRC deck and matches its schematic in LVS with pins and device sizes"
    state: not built
    why: no layout to sign off
  - name: ota_sym R+C extraction
    what: view
    origin: requirements
    cite: "read back into Magic for RC extraction and simulated again"
    state: not built
    why: no layout to extract

  # --- the OTA's benches, before and after layout
  - name: open-loop AC gain, pre-layout
    what: bench
    origin: requirements
    cite: "benches: open-loop AC gain"
    state: built
    evidence: {cell: ota_sym, deck: benches/ota_sym/gain.spice}
  - name: loop gain by a probe in buffer connection, pre-layout
    what: bench
    origin: requirements
    cite: "benches: loop gain by a probe in buffer connection"
    state: built
    evidence: {cell: ota_sym, deck: benches/ota_sym/loop.spice}
  - name: CMRR and PSRR, pre-layout
    what: bench
    origin: requirements
    cite: "benches: CMRR and PSRR"
    state: built
    evidence: {cell: ota_sym, deck: benches/ota_sym/cmrr.spice}
  - name: .noise, pre-layout
    what: bench
    origin: requirements
    cite: "benches: .noise"
    state: built
    evidence: {cell: ota_sym, deck: benches/ota_sym/noise.spice}
  - name: transient FFT, pre-layout
    what: bench
    origin: requirements
    cite: "benches: transient FFT"
    state: built
    evidence: {cell: ota_sym, deck: benches/ota_sym/thd.spice}
  - name: Gm DC sweep, pre-layout
    what: bench
    origin: requirements
    cite: "benches: a Gm DC sweep"
    state: built
    evidence: {cell: ota_sym, deck: benches/ota_sym/gm.spice}
  - name: CMRR against temperature at each corner, pre-layout
    what: bench
    origin: requirements
    cite: "benches: CMRR against temperature at each corner"
    state: built
    evidence: {cell: ota_sym, deck: benches/ota_sym/cmrr_temp.spice}
  - name: mismatch Monte Carlo, 40 fixed seeds at every corner and temperature, pre-layout
    what: bench
    origin: requirements
    cite: "median CMRR over 40 fixed-seed mismatch runs, over corners and temperature"
    state: built
    evidence: {cell: ota_sym, deck: benches/ota_sym/mc.spice}
  - name: attribution, the Monte Carlo with mismatch on one device group at a time (make attribution)
    what: bench
    origin: decision ota_revision_targets
    cite: "what sets the CMRR under mismatch, before the revision"
    state: built
    evidence: {cell: ota_sym, deck: benches/ota_sym/mc_draws.spice, test: "tests/test_ota_cm.py::test_the_groups_mean_squares_add_up_to_the_all_on_one"}
  - name: CMRR, nominal and Monte Carlo median, against the input common mode, pre-layout
    what: bench
    origin: decision ota_revision_targets
    cite: "a median CMRR of at least 70 dB within 0.2 V of mid-supply"
    state: built
    evidence: {cell: ota_sym, deck: benches/ota_sym/mc.spice, test: "tests/test_ota_cm.py::test_the_cm_sweep_from_the_command_line"}
  - name: input offset under mismatch, buffer connection, pre-layout
    what: bench
    origin: decision ota_revision_targets
    cite: "an input offset sigma of at most 2.5 mV"
    state: built
    evidence: {cell: ota_sym, deck: benches/ota_sym/offset.spice, test: "tests/test_ota_offset.py::test_the_two_estimates_agree_per_sample"}
  - name: area estimated from the primitives' measured layouts
    what: check
    origin: decision ota_revision_targets
    cite: "an area estimated from the primitives' measured layouts of at most 0.018 mm2"
    state: built
    evidence: {test: "tests/test_estimate.py::test_default_ota_estimate"}
  - name: the revised OTA and its twin, reaching the library's design targets before layout
    what: cell
    origin: decision ota_revision_targets
    cite: "the library's design targets for the revised OTA"
    state: not built
    why: the committed OTA misses every target (the target rows in this list); of the revisions explored in raw SPICE (spec/ota_revision/), E3f reaches every row and target but the common-mode reach at sf and ss -40 C, and changes the compensation's form, which the customer must accept before it is drawn; it needs a pair in a well of its own, a cascoded PMOS mirror and stacked devices in the primitives
  - name: every OTA bench after extraction (both OTAs, each corner with its RC pair)
    what: bench
    origin: requirements
    cite: "the full layout is simulated again after extraction; figures met after parasitic extraction"
    state: not built
    why: no layout, so no extracted netlist to run the benches on

  # --- planted faults
  - name: extractor output opened from the compensation gates (schematic)
    what: fault
    origin: requirements
    cite: "planted faults: opening the extractor output to the compensation gates collapses the CMRR margin over the twin"
    state: built
    evidence: {test: "tests/test_ota_sym.py::test_fault_extractor_opened_collapses_the_margin"}
  - name: extractor output opened in the layout
    what: fault
    origin: requirements
    cite: "CI plants a net opened in the layout and fails unless the checks catch it"
    state: not built
    why: no OTA layout to open it in
  - name: bias mirror multiplicity doubled
    what: fault
    origin: requirements
    cite: "planted faults: doubling the bias mirror multiplicity breaks the current row"
    state: built
    evidence: {test: "tests/test_ota_sym.py::test_fault_bias_mirror_multiplicity_doubled_breaks_the_current_row"}
  - name: an OTA input gate shorted to its drain fails LVS
    what: fault
    origin: requirements
    cite: "planted faults: shorting an input gate to its drain fails LVS"
    state: not built
    why: no OTA layout to short it in (the mirror's gate-drain short fails LVS today)
  - name: a gate shorted to its drain in a mirror fails LVS
    what: fault
    origin: requirements
    cite: "CI plants a net shorted in the layout"
    state: built
    evidence: {test: "tests/test_mirror.py::test_fault_output_gate_shorted_to_drain_fails_lvs"}
  - name: a key OTA device mis-sized fails LVS
    what: fault
    origin: requirements
    cite: "CI plants a key device mis-sized"
    state: not built
    why: no OTA layout to compare (the mirror's multiplicity fault fails LVS today)
  - name: a key mirror device mis-sized fails LVS and the ratio rows
    what: fault
    origin: requirements
    cite: "CI plants a key device mis-sized"
    state: built
    evidence: {test: "tests/test_mirror.py::test_fault_output_multiplicity_doubled_fails_lvs_and_the_ratio_rows"}
  - name: a spacing cut in the quad fails DRC
    what: fault
    origin: requirements
    cite: "planted faults: cutting a spacing in the quad fails DRC"
    state: built
    evidence: {test: "tests/test_quad.py::test_fault_spacing_cut_fails_both_drcs"}
  - name: a deleted guard ring fails the geometry check
    what: fault
    origin: requirements
    cite: "planted faults: deleting a guard ring fails the geometry check"
    state: built
    evidence: {test: "tests/test_quad.py::test_fault_ring_segment_deleted_fails_geometry"}

  # --- the next blocks
  - name: class-AB output buffer
    what: cell
    origin: requirements
    cite: "the next release: a class-AB output buffer that drives the ADC input, built only from library primitives"
    state: not built
    why: not started (its two stretch rows stand in the list as rows of a cell not built)
  - name: rail-to-rail complementary-input variant
    what: cell
    origin: requirements
    cite: "after the buffer: a rail-to-rail complementary-input variant"
    state: not built
    why: not started
  - name: 5 V option
    what: cell
    origin: requirements
    cite: "after the buffer: a 5 V option"
    state: not built
    why: not started
