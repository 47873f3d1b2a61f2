# --------------------------------------------------------------------------
# Makefile   Build, simulate and sign off doogain
# --------------------------------------------------------------------------

PYTHON     ?= python3
PYTHON_EXE ?= python3
CONFIG     := signoff/doogain.toml
CORE       := signoff/expgen_core.toml
CELL       := signoff/gain_cell.toml
BENCHES := law drift bandwidth flatness highpass hd3 idle powerup headroom vcm_load noise \
           span trim_reach servo_loop cmfb_loop dcoc_loop generator_loop vcm_loop startup model

.PHONY: all gmid trim-dac layout layout-picture signoff pending typical corners mismatch records readme plots \
        records-noise records-hd3 records-law-temperature records-law-mismatch records-stretch records-dcoc \
        records-divider records-cmfb records-gmid test clean

all: gmid signoff

# gm/ID tables
gmid:
	$(PYTHON) tools/gmid.py

# trim DAC netlist, written from its generator
trim-dac:
	$(PYTHON) tools/trim_dac_netlist.py

# drawn generator core and gain cell
layout:
	$(PYTHON) layout/expgen_core.py build/gds/expgen_core.gds
	$(PYTHON) layout/gain_cell.py build/gds/gain_cell.gds

# pictures of the drawn cells, needs the klayout module
layout-picture: layout
	$(PYTHON_EXE) layout/plot.py build/gds/expgen_core.gds doc/expgen_core_layout.png
	$(PYTHON_EXE) layout/plot.py build/gds/gain_cell.gds doc/gain_cell_layout.png

# whole sign-off runs, then the open items
signoff: layout
	signoff run $(CORE)
	signoff run $(CELL)
	signoff run $(CONFIG)
	@$(MAKE) --no-print-directory pending

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# every bench at the typical corner
typical:
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# every row at every corner
corners: signoff

# mismatch rows at their corners
mismatch:
	signoff sim $(CONFIG) offset --corner tt --samples 50
	signoff sim $(CONFIG) law_mismatch --corner tt --samples 30
	signoff sim $(CONFIG) law_trimmed --corner tt --samples 30
	signoff sim $(CONFIG) trimmed_drift --corner tt --samples 10
	signoff sim $(CONFIG) trim_dnl --corner tt --samples 30
	signoff sim $(CONFIG) headroom_mismatch --corner ss_cold,ss_hot --samples 30

# long records outside CI, written up in doc/records.rst
RECORDS      := bench/records/records.toml
RECORD_TEMPS := -40,-15,10,27,35,60,85

records: records-noise records-hd3 records-law-temperature records-law-mismatch \
         records-stretch records-dcoc records-divider records-cmfb records-gmid

records-noise: layout
	signoff sim $(RECORDS) noise_spectrum --corner tt

records-hd3: layout
	signoff sim $(RECORDS) hd3_level --corner tt
	$(PYTHON) tools/hd3_level.py build/signoff/records.sim.hd3_level/spec/hd3_level/tt \
	    --run $$(git rev-parse --short HEAD)

records-law-temperature: layout
	signoff sim $(RECORDS) model_law --corner tt,ss_cold,ff_hot --at temp=$(RECORD_TEMPS) \
	    -j 6 --out build/signoff/records_law_temperature
	$(PYTHON) tools/law_records.py temperature build/signoff/records_law_temperature \
	    --run $$(git rev-parse --short HEAD)

records-law-mismatch: layout
	signoff sim $(RECORDS) model_law_mismatch --corner tt -j 6 \
	    --out build/signoff/records_law_mismatch
	$(PYTHON) tools/law_records.py mismatch build/signoff/records_law_mismatch \
	    --run $$(git rev-parse --short HEAD)

records-dcoc: layout
	signoff sim $(RECORDS) dcoc_settle --corner tt

records-divider: layout
	signoff sim $(RECORDS) divider_ratio --corner tt,ss_cold,ff_hot -j 2 \
	    --out build/signoff/records_divider

records-cmfb: layout
	signoff sim $(RECORDS) cmfb_op --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 \
	    --out build/signoff/records_cmfb

# Every MOSFET's operating point at every corner, schematics only because the
# extracted cells' devices are renumbered, then the table beside the gm/ID tables
records-gmid: gmid
	signoff sim $(RECORDS) device_op --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic -j 2 \
	    --out build/signoff/records_gmid
	$(PYTHON) tools/device_op.py report build/signoff/records_gmid > build/signoff/records_gmid/device_op.txt
	@echo "run $$(git rev-parse --short HEAD), table in build/signoff/records_gmid/device_op.txt"

records-stretch: layout
	signoff sim $(CONFIG) noise
	signoff sim $(CONFIG) span

# results table of the last whole runs into the README and the datasheet
readme:
	$(PYTHON) tools/results.py build/signoff/doogain/spec/values.csv README.rst doc/datasheet.rst \
	    --core build/signoff/expgen_core/spec/values.csv --run $$(git rev-parse --short HEAD)

# datasheet plots of the last whole run
plots:
	$(PYTHON) tools/plots.py build/signoff/doogain --run $$(git rev-parse --short HEAD)

test:
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
