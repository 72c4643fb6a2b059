# avid-cells flow.  Two commands do everything on a fresh machine (the EDA tools and
# $PDK_ROOT aside, which the machine provides):
#   make        build and sign off the default cells, simulate every corner pre- and
#               post-layout, write datasheets/ and print the verdicts
#   make test   the tests (CI's short form inside them), then the not-yet-met list
# Each sign-off step is a target of its own and fails on a miss: gds drc lvs geometry pex.
# A designer's own cell: .venv/bin/python -m avidcells run CELL --PARAM VALUE ... (see README).

SHELL  := /bin/bash
VENV   ?= .venv
PY     := $(VENV)/bin/python
JOBS   ?= $(shell nproc)
BUILD  ?= build
PYTEST ?= -q

.PHONY: all venv check gds drc lvs geometry pex sim sim-short datasheet test report \
        release release-check characterize bench clean sweep sweep-ci attribution

all: datasheet

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/.installed

check: venv
	$(PY) -m avidcells check

gds: check
	$(PY) -m avidcells signoff gds --build $(BUILD)/full --jobs $(JOBS)

drc: check
	$(PY) -m avidcells signoff drc_klayout drc_magic --build $(BUILD)/full --jobs $(JOBS)

lvs: check
	$(PY) -m avidcells signoff lvs --build $(BUILD)/full --jobs $(JOBS)

geometry: check
	$(PY) -m avidcells signoff geometry --build $(BUILD)/full --jobs $(JOBS)

pex: check
	$(PY) -m avidcells signoff pex --build $(BUILD)/full --jobs $(JOBS)

# every corner and temperature, pre- and post-layout: the datasheets and the figures their
# verdicts read (both committed; a short run judges its unmeasured points on figures/)
datasheet sim: check
	$(PY) -m avidcells run --mode full --out $(BUILD)/full --jobs $(JOBS) --datasheets datasheets --figures figures

sim-short: check
	$(PY) -m avidcells run --mode short --out $(BUILD)/short --jobs $(JOBS)

# the not-yet-met list is printed whether or not the tests pass, then the listed misses
# (tests/listed_misses.yaml) the session wrote; no such section after pytest fails the target
test: check
	@status=0; listed=$(BUILD)/short/listed_misses.txt; rm -f $$listed; \
	AVID_JOBS=$(JOBS) AVID_LISTED_MISSES=$$listed $(PY) -m pytest $(PYTEST) tests || status=$$?; \
	$(PY) -m avidcells report --results $(BUILD)/short/results || [ $$status -ne 0 ] || status=$$?; \
	if [ -f $$listed ]; then echo; cat $$listed; \
	else echo "make test: pytest wrote no listed-misses section ($$listed)" >&2; [ $$status -ne 0 ] || status=1; fi; \
	exit $$status

report: venv
	$(PY) -m avidcells report --results $(BUILD)/short/results

# a release is cut only from a full run whose not-yet-met list is empty
release-check: venv
	$(PY) -m avidcells release-check

release: release-check
	printf '# Set by make release once the not-yet-met list was empty.\nreleased: true\n' > release.yaml

# Every registered cell's fixed-seed sweep (50 legal parameter sets each, edge points
# included), built and checked without simulation; the one-row-per-point reports are
# committed: sweeps/<cell>.md.  SCHEDULER=tcp://host:8786 sends the points to an
# existing Dask cluster instead of JOBS local workers.
sweep: check
	$(PY) -m avidcells sweep --jobs $(JOBS) --out $(BUILD)/sweep --report sweeps $(if $(SCHEDULER),--scheduler $(SCHEDULER))

# CI's fixed subset (the first 8 points of each sweep); make test runs it too (tests/test_sweep.py)
sweep-ci: check
	$(PY) -m avidcells sweep --subset ci --jobs $(JOBS) --out $(BUILD)/sweep-ci

# Which device groups set the OTA's CMRR under mismatch: the Monte Carlo with mismatch on
# in one group at a time, both OTAs, at the table's attribution points (tt 27 C, sf -40 C)
attribution: check
	$(PY) -m avidcells.sim.ota_cm attribution --corner tt --temps 27 --out $(BUILD)/attribution/tt --jobs $(JOBS)
	$(PY) -m avidcells.sim.ota_cm attribution --corner sf --temps -40 --out $(BUILD)/attribution/sf --jobs $(JOBS)

characterize: check
	$(PY) -m avidcells.sim.characterize --workdir $(BUILD)/characterize

# CPU cost of each mirror bench pre-layout, on the full R+C network and on the reduced
# one the flow simulates (a benchmark, not a test: it prints and asserts nothing)
bench: check
	PYTHONPATH=$(CURDIR) $(PY) benchmarks/post_pre_cost.py --workdir $(BUILD)/bench

clean:
	rm -rf $(BUILD)
