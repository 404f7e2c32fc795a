.PHONY: all rtl test

all: rtl

rtl: build/brolift_cosim.vvp

build/brolift_cosim.vvp: benches/cosim/brolift_cosim.sv rtl/brolift_logic.sv rtl/brolift_start_coeffs.svh
	mkdir -p build
	iverilog -g2012 -I rtl -s brolift_cosim -o $@ benches/cosim/brolift_cosim.sv rtl/brolift_logic.sv

test:
	python3 -m pytest -q tests

# TRANSISTOR SINE AT TT
SINE_RUN = build/signoff/brolift.sim.adc_sine/spec/adc_sine/tt

.PHONY: sine signoff
sine: rtl
	signoff sim signoff/brolift.toml adc_sine --corner tt
	python3 scripts/plot_spectrum.py $(SINE_RUN)/codes.txt doc/plots/adc_sine_spectrum.png

signoff: rtl
	signoff run signoff/brolift.toml
	signoff run signoff/mdac1.toml

# DATASHEET CURVE OF A SIGN-OFF RUN
.PHONY: dc-plot
dc-plot:
	python3 scripts/plot_dc.py build/signoff/brolift/spec/adc_dc doc/plots/adc_dc_error.png

# MISMATCH AT TT, 30 SAMPLES
# Each bench's failures are kept, so the record lists them too.
MATCH_RUN = build/mismatch
MATCH_COMMAND = signoff sim signoff/brolift.toml BENCH --corner tt --samples 30

.PHONY: mismatch
mismatch:
	rm -rf $(MATCH_RUN)
	-signoff sim signoff/brolift.toml s1_match --corner tt --samples 30 --out $(MATCH_RUN)/s1_match
	-signoff sim signoff/brolift.toml s1_comparators --corner tt --samples 30 --out $(MATCH_RUN)/s1_comparators
	python3 scripts/mismatch_record.py $(MATCH_RUN) doc/mismatch.md --command "$(MATCH_COMMAND)"

# CROSSINGS OF THE SPECIFICATION'S RANGES
.PHONY: crossings
crossings: rtl
	python3 scripts/crossings.py --commit "$$(git rev-parse --short HEAD)"

# STAIRCASE AT THE LOW END OF THE INPUT COMMON MODE
.PHONY: staircase-cm
staircase-cm: rtl
	signoff sim signoff/brolift.toml adc_dc_cm --corner ss_cold --out build/staircase_cm
