SIGNOFF ?= signoff
CONFIG := signoff/arrcyc.toml
CORNER ?= tt
BENCHES := $(shell sed -n 's/^name = "\(.*\)"/\1/p' $(CONFIG))
PYTHON_EXE ?= python3
export TMPDIR ?= /tmp

.PHONY: all rtl lines test seq_tb seq_reset seq_flow bench crossings testmode table datasheet plot layout layout_plot clean

all: rtl layout
	@$(SIGNOFF) sim $(CONFIG) convert --corner tt > build/convert_tt.log || { cat build/convert_tt.log; exit 1; }
	@SIGNOFF_DIR=build/signoff/arrcyc.sim.convert/spec/convert/tt python3 -m arrcyc.codes convert | grep '+0.7000 V'


rtl: build/rtl/arrcyc_seq.vvp

build/rtl/arrcyc_seq.vvp: rtl/arrcyc_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

build/rtl/seq_tb.vvp: rtl/arrcyc_seq.sv tb/seq_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/seq_reset.vvp: rtl/arrcyc_seq.sv tb/seq_reset.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

seq_tb: build/rtl/seq_tb.vvp
	@vvp -n $< | grep -v '\$$finish'

seq_reset: build/rtl/seq_reset.vvp
	@vvp -n $< | grep -v '\$$finish'

lines:
	python3 -m arrcyc.lines tb/stability_lines.spice

test: rtl layout
	@python3 tests/run.py

bench: rtl layout
	@if [ -z "$(B)" ]; then echo "make bench B=NAME, NAME one of: $(BENCHES)"; exit 2; fi
	@if ! echo " $(BENCHES) " | grep -q " $(B) "; then \
	  echo "no bench named '$(B)' in $(CONFIG); the benches are: $(BENCHES)"; exit 2; fi
	$(SIGNOFF) sim $(CONFIG) $(B) --corner $(CORNER)

crossings: rtl
	bash crossings/run.sh

testmode: rtl layout
	$(SIGNOFF) sim testmode/testmode.toml testmode --corner tt --out build/testmode > build/testmode.log
	$(SIGNOFF) sim $(CONFIG) x2gain_core --corner tt --out build/testmode_x2gain > build/testmode_x2gain.log
	python3 -m arrcyc.tdo compare build/testmode/spec/testmode/tt/post.log \
	  build/testmode_x2gain/spec/x2gain_core/tt/run.log

table:
	python3 -m arrcyc.table arrcyc build/signoff/arrcyc/spec/values.csv README.md
	python3 -m arrcyc.table x2_core build/signoff/x2_core/spec/values.csv README.md

datasheet:
	python3 -m arrcyc.datasheet build/signoff/arrcyc/spec/values.csv build/signoff/x2_core/spec/values.csv doc/datasheet.md
	python3 -m arrcyc.figures spectrum build/signoff/arrcyc/spec/model/ff_hot \
	  "model spectrum, -0.5 dBFS sine, 4096 samples, ff_hot parameters, from signoff run" doc/model_spectrum.png
	python3 -m arrcyc.figures linearity build/signoff/arrcyc/spec/model/tt \
	  "model INL and DNL, end-point, noise-free ramp, tt parameters, from signoff run" doc/model_linearity.png
	python3 -m arrcyc.figures noise build/signoff/arrcyc/spec \
	  "noise estimate from .noise by configuration, from signoff run" doc/noise.png

clean:
	rm -rf build

seq_flow: rtl
	@bash flow/run.sh

layout:
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/x2_core.py cells/x2_core.spice build/gds/x2_core.gds

layout_plot: layout
	GDS=build/gds/x2_core.gds PNG=doc/x2_core_layout.png klayout -zz -r layout/plot.py

plot:
	python3 -m arrcyc.plot build/signoff/arrcyc/spec/convert/tt/wave.dat \
	  "one conversion at 0.7 V, whole converter on transistors (x2_core extracted), tt, from signoff run" doc/conversion_tt.png
