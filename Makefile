PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
JOBS ?=
KIT ?= hd

.PHONY: lib lib-ci check devices devices-page results study zcharge zcharge-page bus bus-check bus-ci bus-gate-ci bus-page bus-calc-page bus-playback bus-playback-ci bus-model-page start-check test signoff signoff-raw extract clean

$(BIN)/hover-bus: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

extract: $(BIN)/hover-bus
	$(BIN)/python -m hover_bus.extract --kit $(KIT)

# grids refined afresh, then committed under tests/cases/grids
lib: $(BIN)/hover-bus extract
	$(BIN)/hover-bus lib --kit $(KIT) --refine $(if $(JOBS),-j $(JOBS))

# the committed grids, as CI runs them
lib-ci: $(BIN)/hover-bus extract
	$(BIN)/hover-bus lib --kit $(KIT) $(if $(JOBS),-j $(JOBS))

check: $(BIN)/hover-bus
	$(BIN)/hover-bus check --kit $(KIT) $(if $(JOBS),-j $(JOBS))

# flattened cards against the kit's binned models at the locked corners
devices: $(BIN)/hover-bus extract
	mkdir -p build/devices/$(KIT)
	$(BIN)/python -m hover_bus.devices.showmod --kit $(KIT) $(if $(JOBS),-j $(JOBS)) --json build/devices/$(KIT)/showmod.json
	$(BIN)/python -m hover_bus.devices.showmod --cards tests/cases/models/overlap.sp $(if $(JOBS),-j $(JOBS)) --json build/devices/$(KIT)/overlap.json
	$(BIN)/python -m hover_bus.devices.playback --kit $(KIT) $(if $(JOBS),-j $(JOBS)) --json

# the device evaluation page, from the last devices run
devices-page: $(BIN)/hover-bus
	$(BIN)/python -m hover_bus.devices.page --kit $(KIT) --page doc/results/devices_$(KIT).md

# the characterisation page, from the last lib or lib-ci run
results: $(BIN)/hover-bus
	$(BIN)/python -m hover_bus.report --kit $(KIT) $(if $(RUN),--command "$(RUN)") --page doc/results/characterisation_$(KIT).md

# the reference ramp of the Z capacitance, chosen on the study set
study: $(BIN)/hover-bus extract
	$(BIN)/python -m hover_bus.checks.ramp_study $(if $(JOBS),-j $(JOBS)) --page doc/results/z_reference_ramp.md

# driver-off Z charge computed from the devices, against quasi-static ngspice
zcharge: $(BIN)/hover-bus extract
	$(BIN)/python -m hover_bus.checks.z_computed --kit $(KIT) $(if $(JOBS),-j $(JOBS))

zcharge-page: $(BIN)/hover-bus extract
	$(BIN)/python -m hover_bus.checks.z_computed --kit $(KIT) $(if $(JOBS),-j $(JOBS)) --page doc/results/z_computed_$(KIT).md

# the main job: the default bus case, calculator against full-bus ngspice, from the committed grids
bus: lib-ci
	$(BIN)/hover-bus bus default $(if $(JOBS),-j $(JOBS))

# full-bus ngspice of every committed bus case, each at every corner and slew it names, and the calculator's gate
bus-check: $(BIN)/hover-bus extract
	$(BIN)/python -m hover_bus.bus.check $(if $(JOBS),-j $(JOBS))

# the CI sample: each delivered cell and corner at least once, both edges, two slews
bus-ci: $(BIN)/hover-bus extract
	$(BIN)/hover-bus bus default --reference --slews 10,650.7428 $(if $(JOBS),-j $(JOBS))
	$(BIN)/hover-bus bus einvp_ss_buffers --reference --slews 10,650.7428 $(if $(JOBS),-j $(JOBS))

# the calculator's gate on the CI sample
bus-gate-ci: $(BIN)/hover-bus extract
	$(BIN)/hover-bus bus default --slews 10,650.7428 $(if $(JOBS),-j $(JOBS))
	$(BIN)/hover-bus bus einvp_ss_buffers --slews 10,650.7428 $(if $(JOBS),-j $(JOBS))

bus-page: $(BIN)/hover-bus extract
	$(BIN)/python -m hover_bus.bus.check $(if $(JOBS),-j $(JOBS)) --page doc/results/bus_reference_hd.md

bus-calc-page: $(BIN)/hover-bus extract
	$(BIN)/python -m hover_bus.bus.check $(if $(JOBS),-j $(JOBS)) --gate-page doc/results/bus_hd.md --command "make bus-calc-page"

# bus start voltage of every committed case with a driver holder against its holder's release charge
start-check: $(BIN)/hover-bus extract
	$(BIN)/python -m hover_bus.checks.start_voltage --kit $(KIT) $(if $(JOBS),-j $(JOBS))

# pin models against the transistor netlists: every delivered cell's check set and every committed case
bus-playback: $(BIN)/hover-bus extract
	$(BIN)/python -m hover_bus.bus.playback --kit $(KIT) $(if $(JOBS),-j $(JOBS))

# the delivered cells' check sets and the CI sample of bus-ci
bus-playback-ci: $(BIN)/hover-bus extract
	$(BIN)/python -m hover_bus.bus.playback --kit $(KIT) --cases default,einvp_ss_buffers --slews 10,650.7428 $(if $(JOBS),-j $(JOBS))

bus-model-page: $(BIN)/hover-bus extract
	$(BIN)/python -m hover_bus.bus.playback --kit $(KIT) $(if $(JOBS),-j $(JOBS)) --page doc/results/bus_driver_model_$(KIT).md

test: $(BIN)/hover-bus extract
	$(BIN)/python -m pytest -q

signoff:
	signoff run signoff/ci_$(KIT).toml

signoff-raw:
	signoff run signoff/ci_$(KIT).toml -D variant=raw --only logic,liberty,arcs

clean:
	rm -rf build/lib build/char build/runs build/signoff build/extract
