# imapi: the make targets of the specification (tables, sp, hd, esd) and the project's own.
# Python tooling lives in a venv that the first target needing it makes (.venv, from requirements.txt).
#   make tables                     gm/ID tables of the kit's MOS at the four corners, build/tables/
#   make headroom [CORNER=ss_cold]  the architecture's headroom inequality on those tables
#   make sp [CORNER=tt] [TEMP=27] [EXTRACTED=0]   S-parameters of the pads, 10 MHz to 40 GHz, one Touchstone
#                                   file a network in build/sp/: the pi (imapi_*) and the T-coil variant
#                                   (imapi_tcoil_*, always its schematic)
#   make hd [CORNER=tt] [EXTRACTED=0]  the HD3 bench; on the schematic it also prints the V_DS - V_dsat
#                                   margins of the pair, sinks and VCM source (an extracted core's
#                                   devices are renumbered, so the margins need the schematic)
#   make esd [CORNER=tt] [EXTRACTED=0] the four ESD cases, unpowered
#   EXTRACTED=0 simulates the core's schematic, EXTRACTED=1 its extraction from the GDS (make gds)
#   make gds                        the drawn cells, build/gds/CELL.gds (layout/CELL.py): the core (imapi_core)
#                                   and the four blocks (imapi_clamp, imapi_bias, imapi_vgb, imapi_vcm)
#   make extract                    the GDS, Magic's extraction of each drawn cell (signoff extract), and its
#                                   fingers merged by tools/merge_fingers.py with rfmode=1 given back where the
#                                   schematic has it: build/extracted/CELL_merged.spice, the netlists that
#                                   signoff/imapi.toml simulates as the drawn cells
#   make lef                        the LEF abstract of each drawn cell, build/lef/CELL.lef (Magic, layout/lef.tcl)
#   make layout                     the GDS, then signoff/imapi_core.toml: DRC, LVS, extraction, core bench
#   make png                        doc/imapi_core.png and doc/imapi_blocks.png from the GDS (layout/png.py)
#   make crossings                  outside CI: the benches at the crossings of the ranges that are no
#                                   locked corner, and hd3 at 1.0 Vppd (hd3_1v) at tt and ss_cold
#                                   (tools/crossings.py writes the configuration under build/crossings),
#                                   hd3 at five amplitudes at every locked corner (hd3_amp, the datasheet's plot),
#                                   and the power-down current and wake-up at fast and hot (ff, 85 C, 1.32 V)
#   make datasheet [RUN=build/signoff/imapi] [TCOIL_RUN=build/signoff/imapi_tcoil]  spec/, the README's and
#                                   the datasheet's results table (tools/results.py), doc/datasheet.md's plots
#                                   and tables (tools/datasheet.py) and its T-coil comparison (tools/tcoil.py)
#                                   from the two sign-off runs of the files as they stand, made at one commit
#   make eye                        the PAM4 eye: eyetr (the transistors, extracted core, tt) and eye (the
#                                   fitted model, every corner; needs model/imapi_<corner>.mod and the
#                                   compiled model) through signoff sim
#   make pam4                       benches/pam4_emf.inc, the eye benches' EMF sources (imapi/pam4.py)
#   make model-osdi                 the behavioural model model/imapi.va compiled (openvaf): build/model/imapi.osdi
#   make model                      the model bench at the five corners (fit to the extracted top, the
#                                   fit simulated and compared); each corner's fit to model/imapi_<corner>.mod
#   make tcoil-top                  build/tcoil/imapi_top.sp: the T-coil variant (ip/imapi_top_tcoil.sp) under
#                                   the name that the benches instantiate, imapi_top (generated, not committed)
#   make tcoil                      the T-coil variant's sign-off (signoff/imapi_tcoil.toml), then the datasheet's
#                                   comparison of pi and T-coil (tools/tcoil.py) from it and the pi's sign-off
#                                   run of the same commit (make signoff first)
#   make test                       pytest of the measurement code (after make extract: a test reads the
#                                   merged netlists for rfmode)
#   make signoff                    the GDS, extraction and LEF, then the sign-offs: the drawn core alone
#                                   (signoff/imapi_core.toml), each drawn block alone (signoff/imapi_clamp.toml,
#                                   imapi_bias, imapi_vgb, imapi_vcm), every bench on imapi_top with the drawn cells
#                                   extracted (signoff/imapi.toml), and the T-coil variant (signoff/imapi_tcoil.toml)
#   make check                      test, then signoff: what CI runs

PYTHON  ?= python3
VENV    := .venv
VPY     := $(VENV)/bin/python
CONFIG  := signoff/imapi.toml
CORNER  ?= tt
TEMP    ?=
EXTRACTED ?= 0
AT      := $(if $(TEMP),--at temp=$(TEMP),)
comma   := ,
CORNERS := tt,ss_cold,ss_hot,ss_hot_bcs,ff_cold

.PHONY: venv tables headroom sp hd esd test signoff check gds extract lef layout crossings png model model-osdi eye pam4 datasheet tcoil tcoil-top clean

venv: $(VENV)/.made
$(VENV)/.made: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tables:
	$(PYTHON) tools/gmid.py --out build/tables

headroom: tables
	$(PYTHON) tools/headroom.py --corner $(or $(filter-out tt,$(CORNER)),ss_cold)

# EXTRACTED=1: the core from its layout (the configuration's default); EXTRACTED=0: its schematic.
SIMNET  := $(if $(filter 0,$(EXTRACTED)),--schematic,)
SIMDEP  := $(if $(filter 0,$(EXTRACTED)),venv model-osdi,venv extract model-osdi)

sp: $(SIMDEP) tcoil-top
	$(VPY) tools/sp.py --network pi --corner $(CORNER) $(if $(TEMP),--temp $(TEMP),) $(SIMNET) --out build/sp
	$(VPY) tools/sp.py --network tcoil --corner $(CORNER) $(if $(TEMP),--temp $(TEMP),) --out build/sp

hd: $(SIMDEP)
	signoff sim $(CONFIG) hd3 --corner $(CORNER) $(AT) $(SIMNET)

esd: $(SIMDEP)
	signoff sim $(CONFIG) esd --corner $(CORNER) $(AT) $(SIMNET)

test: venv extract
	$(VPY) -m pytest -q tests

signoff: venv extract lef model-osdi tcoil-top
	signoff run signoff/imapi_core.toml
	for b in $(BLOCKS); do signoff run signoff/$$b.toml || exit 1; done
	signoff run $(CONFIG)
	signoff run $(TCOIL)

check: test signoff

# The drawn cells: the core and the four blocks around it, each one gdstk script in layout/ over
# layout/kit.py that places the kit's PCells (KLayout draws them, one run a device, cached in
# build/layout). Each is rebuilt when its script or the kit helpers change, so a planted fault's
# copy redraws and re-extracts only the block that it patches.
BLOCKS  := imapi_clamp imapi_bias imapi_vgb imapi_vcm
DRAWN   := imapi_core $(BLOCKS)
GDS     := $(DRAWN:%=build/gds/%.gds)
KITPY   := layout/kit.py layout/pcell.py
# the cells are drawn, extracted and abstracted four at a time (each KLayout, Magic or netgen run
# is one process)
JOBS    := 4
gds:
	@$(MAKE) --no-print-directory -j$(JOBS) $(GDS)
# built on the way to an extraction or an abstract, the GDS stays (make deletes intermediate files)
.SECONDARY: $(GDS)
build/gds/%.gds: layout/%.py $(KITPY) | venv
	$(VPY) $< --out build/gds --build build/layout

# Magic's netlist has one instance a finger (1,079 MOS fingers in the core, most of them the pi
# stages' hv devices); merged, the same circuit has 23 MOS instances and an hd3 transient runs in
# seconds. signoff extract runs Magic and the match of each cell (its own configuration: the
# core's, signoff/imapi_core.toml; a block's names its merged netlist in the variable merged,
# which is empty here since this target writes it); tools/merge_fingers.py merges the fingers, gives
# rfmode=1 back to the devices that the schematic runs on the RF card, and takes the resistor bodies'
# floating nets out by Kron reduction (design notes, The drawn blocks).
CORE_SP := ip/imapi_core.sp ip/imapi_esd.sp ip/imapi_term.sp ip/imapi_amp.sp ip/imapi_sf.sp
MERGED  := $(DRAWN:%=build/extracted/%_merged.spice)
extract:
	@$(MAKE) --no-print-directory -j$(JOBS) $(MERGED)
build/extracted/imapi_core_merged.spice: build/gds/imapi_core.gds $(CORE_SP) signoff/imapi_core.toml tools/merge_fingers.py | venv
	signoff extract signoff/imapi_core.toml imapi_core
	$(VPY) tools/merge_fingers.py build/extracted/imapi_core.spice $@ --schematic $(CORE_SP) --gds $<
build/extracted/%_merged.spice: build/gds/%.gds ip/%.sp signoff/%.toml tools/merge_fingers.py | venv
	signoff extract signoff/$*.toml $* -D merged=
	$(VPY) tools/merge_fingers.py build/extracted/$*.spice $@ --schematic ip/$*.sp --gds $<

# The LEF abstracts (Magic's lef write from each GDS, layout/lef.tcl): pins on the ports' metal
# (their pin shapes), obstructions over the rest; each kind-analog configuration checks its own.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEF     := $(DRAWN:%=build/lef/%.lef)
lef:
	@$(MAKE) --no-print-directory -j$(JOBS) $(LEF)
build/lef/%.lef: build/gds/%.gds layout/lef.tcl
	mkdir -p build/lef
	@echo "magic: lef write $* -> $@ (layout/lef.tcl; log build/lef/$*.log)"
	@CELL=$* GDS=$< LEF=$@.tmp magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl > build/lef/$*.log 2>&1 || \
	  { tail -5 build/lef/$*.log >&2; echo "make lef: Magic failed on $<: build/lef/$*.log" >&2; exit 1; }
	@grep -q '^END $*$$' $@.tmp || { echo "make lef: $@.tmp has no macro $*" >&2; exit 1; }
	mv $@.tmp $@

layout: gds
	signoff run signoff/imapi_core.toml

XCONFIG := build/crossings/crossings.toml
# hd3_amp: HD3 against V_a = 2 ea, 0.1 to 1.0 Vppd, for the datasheet's plot
AMPS    := 0.05,0.125,0.25,0.375,0.5
AMPRUNS := build/crossings/runs_amp
# the power-down current at fast and hot (ff, 85 C, 1.32 V; design review H5), for the datasheet
PDRUNS  := build/crossings/runs_pd
crossings: venv extract model-osdi
	$(PYTHON) tools/crossings.py --out build/crossings
	signoff sim $(XCONFIG) ac hd3 sparam noise offset vcmz vcmstep hd3_1v pd wake --corner ff_hot_lowv,ff_cold_wcs --out build/crossings/runs
	signoff sim $(XCONFIG) pd wake --corner ff_hot --out $(PDRUNS)
	echo "$$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' (with uncommitted changes)')" > $(PDRUNS)/commit
	signoff sim $(XCONFIG) hd3_1v --corner tt,ss_cold --out build/crossings/runs_1v
	signoff sim $(XCONFIG) hd3_1v --corner tt,ss_cold --schematic --out build/crossings/runs_1v_schematic
	signoff sim $(XCONFIG) hd3_amp --corner $(CORNERS) --at ea=$(AMPS) --out $(AMPRUNS)
	echo "$$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' (with uncommitted changes)')" > $(AMPRUNS)/commit

png: gds
	$(VPY) layout/png.py build/gds/imapi_core.gds doc/imapi_core.png
	$(VPY) layout/png.py $(BLOCKS:%=build/gds/%.gds) doc/imapi_blocks.png

eye: venv extract model-osdi
	signoff sim $(CONFIG) eyetr --corner tt
	signoff sim $(CONFIG) eye --corner $(CORNERS)

pam4:
	$(PYTHON) -m imapi.pam4 --out benches/pam4_emf.inc

# The behavioural model: compiled by OpenVAF; signoff/imapi.toml loads it in every simulation.
model-osdi: build/model/imapi.osdi
build/model/imapi.osdi: model/imapi.va
	mkdir -p build/model
	openvaf model/imapi.va -o $@

# The model bench at the five locked corners, two at a time; a corner whose fit passed leaves
# imapi_<corner>.mod in its run folder, copied to model/ (a missing one fails).
MODEL_RUNS    := build/model/runs
model: venv extract model-osdi
	rm -rf $(MODEL_RUNS)
	signoff sim $(CONFIG) model --corner $(CORNERS) -j 2 --out $(MODEL_RUNS)
	@for c in $(subst $(comma), ,$(CORNERS)); do \
	  f=$(MODEL_RUNS)/spec/model/$$c/imapi_$$c.mod; \
	  if [ ! -s $$f ]; then echo "make model: no fit at $$c ($$f): see its command.log" >&2; exit 1; fi; \
	  cp $$f model/imapi_$$c.mod; echo "model/imapi_$$c.mod"; \
	done

# The T-coil variant: its configuration supplies the cell imapi_top from build/tcoil/imapi_top.sp, a
# copy of ip/imapi_top_tcoil.sp under that name, so that the pi's decks and their probes serve it.
TCOIL     := signoff/imapi_tcoil.toml
TCOIL_TOP := build/tcoil/imapi_top.sp
TCOIL_RUN ?= build/signoff/imapi_tcoil
tcoil-top: $(TCOIL_TOP)
$(TCOIL_TOP): ip/imapi_top_tcoil.sp
	mkdir -p $(dir $@)
	{ echo "* generated by make tcoil-top from ip/imapi_top_tcoil.sp (the subcircuit renamed imapi_top); do not edit"; \
	  sed -e 's/^\.subckt imapi_top_tcoil /.subckt imapi_top /' -e 's/^\.ends imapi_top_tcoil/.ends imapi_top/' $<; } > $@.tmp
	@grep -q '^\.subckt imapi_top ' $@.tmp && grep -q '^\.ends imapi_top$$' $@.tmp || \
	  { rm -f $@.tmp; echo "make tcoil-top: ip/imapi_top_tcoil.sp has no '.subckt imapi_top_tcoil' and '.ends imapi_top_tcoil' to rename" >&2; exit 1; }
	mv $@.tmp $@

tcoil: venv tcoil-top
	signoff run $(TCOIL)
	$(VPY) tools/tcoil.py --pi $(RUN) --tcoil $(TCOIL_RUN)

RUN     ?= build/signoff/imapi
datasheet: venv
	$(VPY) tools/results.py --run $(RUN) --tcoil-run $(TCOIL_RUN)
	$(VPY) tools/datasheet.py --run $(RUN)
	$(VPY) tools/tcoil.py --pi $(RUN) --tcoil $(TCOIL_RUN)

clean:
	rm -rf build
