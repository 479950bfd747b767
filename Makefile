# SG13G2 sampling-clock ADPLL: build, simulate and sign off.
#   make sim [CORNER=typ|slow|fast] [N=8..12]   the loop bench: settling run and ten transistor edges
#   make sim-whole [CORNER=..] [N=..]            the whole loop in transistors, 400 ns from lock
#   make test                                   what CI runs: lint, sign-off, the pending list
#   make planted                                the logic's planted bugs, outside CI
SHELL   := /bin/bash
CORNER  ?= typ
N       ?= 10
CONFIG  := signoff/pll.toml
RTL     := rtl/clock_gate.sv rtl/set_reset_flop.sv rtl/udiv.sv rtl/pdc_decode.sv rtl/loop_filter.sv rtl/band_search.sv rtl/gain_norm.sv rtl/lock_detect.sv rtl/ref_watch.sv rtl/sequencer.sv rtl/regs.sv rtl/pll_ctrl.sv
CORNERS := typ slow fast
export TMPDIR ?= /tmp

.PHONY: sim sim-whole test lint measure signoff pending logic-bench planted check-args help

help:
	@sed -n '2,5p' Makefile

check-args:
	@if ! echo " $(CORNERS) " | grep -q " $(CORNER) "; then \
	  echo "make sim: CORNER='$(CORNER)' is not a corner of this design; use typ, slow or fast" >&2; exit 2; fi
	@if ! [[ "$(N)" =~ ^[0-9]+$$ ]] || [ "$(N)" -lt 8 ] || [ "$(N)" -gt 12 ]; then \
	  echo "make sim: N='$(N)' is outside the divide ratios 8..12 of this design" >&2; exit 2; fi

# The loop bench at one corner; N reaches it (and the co-simulated logic) as the parameter n.
sim: check-args
	signoff sim $(CONFIG) loop --corner $(CORNER) --at n=$(N)

sim-whole: check-args
	signoff sim $(CONFIG) loop_whole --corner $(CORNER) --at n=$(N)

# What CI runs. SIGNOFF OPEN (every failure on the pending list) passes; FAIL or ERROR fails.
test:
	@date -u +"== %T UTC lint and measurement tests"
	$(MAKE) --no-print-directory lint measure
	@date -u +"== %T UTC sign-off run"
	$(MAKE) --no-print-directory signoff
	@date -u +"== %T UTC sign-off run ended"
	@$(MAKE) --no-print-directory pending

lint:
	verilator --lint-only -Wall -Irtl $(RTL) --top-module pll_ctrl
	@echo "lint: verilator -Wall clean on $(RTL)"

# the project's own measurement scripts against signals with known answers
measure:
	python3 -m pytest -q tests/measure

# One ngspice process a core: signoff runs CORES benches at once, one slot
# each; a command bench's further decks take a core only when one is free
# (benches/cores.py, notes/ci-time-cores.md), so none waits for a core.
CORES ?= $(shell nproc)
signoff:
	rm -rf build/cores
	PLL_CORE_POOL=$(CURDIR)/build/cores signoff run $(CONFIG) -j $(CORES)

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

# The logic's cocotb bench (Icarus, RTL and the kit's cells); prints failures = N.
logic-bench:
	python3 tests/logic/run.py

# Planted bugs, outside CI: each patch of tests/cases/planted (and the logic
# fault) on a copy of the logic, the logic bench on the copy (about 30 minutes).
planted:
	python3 tests/logic/planted.py --out doc/logic_planted_bugs.md
