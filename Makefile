# ------------------------------------------------------------------------------
# Makefile   tables, benches, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= tt
WIRE    ?= 1
CORNERS  = tt ss ff
BLOCKS   = pfd cp lfilt vco obuf bias div2 divm restart refdel
DECKS    = $(filter-out restart refdel,$(BLOCKS)) pfdcp divchain
TABLES   = $(foreach corner,$(CORNERS),build/tables/$(corner)/stage_delay.csv)

.PHONY: all kit tables sizes blocks osc drift convergence loop loop-full model fits loop-behavioural standby restart-drift wake divider refdel pfdcp power crossings crossings-benches noise-grid logic flow test signoff margins clean

all: kit tables sizes

# ------------------------------------------------------------------------------
# Kit cells and device tables
# ------------------------------------------------------------------------------

kit: build/kit/kit_cells.sp

build/kit/kit_cells.sp: sizing/kit_cells.py
	$(PYTHON) sizing/kit_cells.py $@

tables: $(TABLES)

build/tables/%/stage_delay.csv: sizing/sweep.py sizing/tables.py build/kit/kit_cells.sp
	$(PYTHON) -m sizing.sweep --corner $* --out build/tables/$*

sizes: tables
	@for block in $(BLOCKS); do $(PYTHON) -m sizing.size_$$block || exit 1; done

# ------------------------------------------------------------------------------
# Benches at one corner
# ------------------------------------------------------------------------------

blocks: kit
	@for deck in $(DECKS); do \
	  echo "== $$deck $(CORNER)"; \
	  $(PYTHON) -m benches.spice benches/decks/$$deck.sp --corner $(CORNER) || exit 1; \
	done

osc: kit
	$(PYTHON) -m benches.run osc --corner $(CORNER) --wire-scale $(WIRE)

loop: kit
	$(PYTHON) -m benches.run loop --corner $(CORNER) --wire-scale $(WIRE)

drift: kit
	$(PYTHON) -m benches.run drift --corner $(CORNER) --wire-scale $(WIRE)

convergence: kit
	$(PYTHON) -m benches.convergence --workdir build/convergence

loop-full: kit
	$(PYTHON) -m benches.run loop --full --corner $(CORNER) --wire-scale $(WIRE) --workdir build/loop-full/$(CORNER)

model: kit
	$(PYTHON) -m benches.run model --corner $(CORNER) --wire-scale $(WIRE)

fits: kit
	$(PYTHON) -m benches.run fits --corner $(CORNER) --wire-scale $(WIRE)

loop-behavioural: kit
	$(PYTHON) -m benches.run loop --corner $(CORNER) --wire-scale $(WIRE) --behavioural vco,obuf,div2,divm

standby: kit
	$(PYTHON) -m benches.run standby --corner $(CORNER) --temp 100 --wire-scale $(WIRE) --workdir build/standby/$(CORNER)

# The restart delay from the ref pin to the first fb edge at 0 and 100 C, at
# the sign-off's wire load, outside CI.
restart-drift: kit
	$(PYTHON) -m benches.run restart_drift --corner $(CORNER) --wire-scale 2 --workdir build/restart_drift/$(CORNER)

wake: kit
	$(PYTHON) -m benches.run wake --corner $(CORNER) --temp 100 --wire-scale $(WIRE) --workdir build/wake/$(CORNER)

divider: kit
	$(PYTHON) -m benches.run divider --corner $(CORNER) --temp 100 --wire-scale $(WIRE) --workdir build/divider/$(CORNER)

refdel: kit
	$(PYTHON) -m benches.run refdel --corner $(CORNER) --temp 100 --wire-scale $(WIRE) --workdir build/refdel/$(CORNER)

# The detector and pump at the N = 20 lock point and the pump's worst seed,
# at the crossing of its row, slow devices, cold, low supply and RC 1.2.
pfdcp: kit
	$(PYTHON) -m benches.run pfdcp --crossing slow_cold --wire-scale 2 --workdir build/pfdcp/slow_cold

# Supply power of each block in lock at N = 20, outside the sign-off.
power: kit
	$(PYTHON) -m benches.run power --corner $(CORNER) --wire-scale $(WIRE) --workdir build/power/$(CORNER)

# Every block deck at the four crossed conditions and at tt, ss and ff, outside CI.
crossings: kit
	$(PYTHON) -m benches.crossings --workdir build/crossings

# The osc, model and loop benches at the four crossed conditions at the
# sign-off's wire load, one bench at a time, outside CI. A failed run does not
# stop the others, and the target then fails.
CROSSED = $(shell $(PYTHON) -c "from benches.crossings import CROSSINGS; print(*CROSSINGS)")

crossings-benches: kit
	@test -n "$(CROSSED)" || { echo "crossings-benches: no crossed conditions read"; exit 1; }
	@status=0; for name in $(CROSSED); do for bench in osc model loop; do \
	  echo "== $$bench $$name"; \
	  $(PYTHON) -m benches.run $$bench --crossing $$name --wire-scale 2 \
	    --workdir build/crossings_benches/$$name/$$bench || status=1; \
	done; done; exit $$status

# The ring noise decks' operating points at 72 conditions of process,
# temperature, supply, resistor and capacitor scales at the sign-off's wire
# load, two at a time, outside CI. A failed condition does not stop the
# others, and the target then fails.
noise-grid: kit
	$(PYTHON) -m benches.steps.noise --grid --wire-scale 2 --workdir build/noise_grid

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

logic:
	$(PYTHON) -m benches.run logic --workdir build/logic

# The routed layout of pll_ctrl, and its picture for the datasheet.
flow:
	$(PYTHON) flow/flow.py --workdir build/flow/run --picture doc/plots/logic_layout.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: kit
	$(PYTHON) -m pytest -q tests

signoff: kit tables
	signoff run signoff/pll.toml

# Every bench at every corner at 1x and 2x the wire load estimate. A failed
# run still gives its figures to the table, and the target then fails.
margins: kit tables
	signoff run signoff/pll.toml -D wire_scale=1; echo $$? > build/margins_1x.status
	signoff run signoff/pll.toml -D wire_scale=2; echo $$? > build/margins_2x.status
	$(PYTHON) -m benches.margins build/signoff/pll-wire1/spec/values.csv \
	  build/signoff/pll-wire2/spec/values.csv > build/margins.md
	cat build/margins.md
	@test "$$(cat build/margins_1x.status build/margins_2x.status)" = "$$(printf '0\n0')"

clean:
	rm -rf build
