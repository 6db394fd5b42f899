PYTHON_SYS ?= python3
VENV ?= .venv
PYTHON = $(VENV)/bin/python
# nproc would take the OMP_NUM_THREADS that this file exports as the count of cores.
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
CORNER ?=
# every: every change that make settle ran; sample: the committed CI sample of stackleak.toml
SETTLING ?= every
# every: all 256 vectors of cmp4; sample: the committed CI sample of stackleak.toml
VECTORS ?= every

corner_arg = $(if $(CORNER),--corner $(CORNER))

# Progress lines must reach a pipe (CI, tee) as they are printed.
export PYTHONUNBUFFERED = 1

# One thread a process, because the pools already run a process a core and BLAS threads in each
# worker would only contend for the same cores.
export OMP_NUM_THREADS = 1
export OPENBLAS_NUM_THREADS = 1

# The venv holds only the pinned packages. The project runs from its own folder, so a patched
# copy of it (a signoff fault) never imports the original sources.
define REQUIREMENTS
import tomllib
project = tomllib.load(open("pyproject.toml", "rb"))["project"]
print(" ".join(project["dependencies"] + project["optional-dependencies"]["test"]))
endef
export REQUIREMENTS

.PHONY: venv tables solve settle block lib lib-update proof proof-states playback kit report-update scale table-study \
	scale-update proof-block bench test clean

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_SYS) -m venv $(VENV)
	@echo "venv: installing $$($(PYTHON) -c "$$REQUIREMENTS")"
	$(PYTHON) -m pip install --quiet $$($(PYTHON) -c "$$REQUIREMENTS")
	touch $@

tables: venv
	$(PYTHON) -m stackleak.cli tables $(corner_arg) -j $(JOBS)

solve: venv
	$(PYTHON) -m stackleak.cli solve $(corner_arg) -j $(JOBS)

settle: venv
	$(PYTHON) -m stackleak.cli settle $(corner_arg) -j $(JOBS)

block: venv
	$(PYTHON) -m stackleak.cli block $(corner_arg) -j $(JOBS)

lib: venv
	$(PYTHON) -m stackleak.cli lib $(corner_arg) -j $(JOBS)

lib-update: lib
	$(PYTHON) -m stackleak.cli lib-update $(corner_arg)

proof: venv
	$(PYTHON) -m stackleak.cli proof $(corner_arg) -j $(JOBS) --settling $(SETTLING) --vectors $(VECTORS)

# The leakage report comes from lib and the proof reports from proof, which reads the results
# that lib and settle write, so they run in turn under make -j as well.
.NOTPARALLEL: report-update
report-update: lib settle proof table-study
	$(PYTHON) -m stackleak.cli report-update $(corner_arg)

# A measurement on the cores it is given, not run by CI. It builds every table again under build/bench/,
# so report-update does not run it and copies the report of the last full run instead.
bench: venv
	$(PYTHON) -m stackleak.cli bench $(corner_arg) -j $(JOBS) $(if $(filter sample,$(SETTLING)),--sample)

# The block proof alone, the command of the pin_order_reversed fault
proof-block: venv
	$(PYTHON) -m stackleak.cli proof-block $(corner_arg) -j $(JOBS) --vectors $(VECTORS)

# Each table against a dense ngspice sweep of 2,000 random points, for one NMOS and one PMOS type
table-study: venv
	$(PYTHON) -m stackleak.cli table-study $(corner_arg)

# The search on 16- and 32-bit comparators, a measurement of about a quarter of an hour on one core
scale: block
	$(PYTHON) -m stackleak.cli scale $(corner_arg)

scale-update: scale
	$(PYTHON) -m stackleak.cli scale-update

proof-states: venv
	$(PYTHON) -m stackleak.cli proof-states $(corner_arg) -j $(JOBS)

# Both read the library of make lib. The playback also reads the ngspice states of its proof.
playback: venv
	$(PYTHON) -m stackleak.cli playback $(corner_arg)

kit: venv
	$(PYTHON) -m stackleak.cli kit $(corner_arg)

# The tables are built first, with their progress lines, because pytest holds its output back.
test: venv
	$(PYTHON) -m stackleak.cli tables -j $(JOBS)
	$(PYTHON) -m pytest -q -rx tests

clean:
	rm -rf build
