# venv.mk -- Python venv with matplotlib for the plotting engine (lib/plot.py).
# Everything under build/venv; the stamp depends on this fragment, so a
# version change below reinstalls.  PYTHON_EXE (KLayout) is not touched.

VENV        := build/venv
VENV_PY     := $(VENV)/bin/python
VENV_MK     := $(lastword $(MAKEFILE_LIST))
MPL_VERSION := 3.11.2
NUMPY_VERSION := 2.4.6

$(VENV)/ok: $(VENV_MK)
	@echo "venv: installing matplotlib $(MPL_VERSION) into $(VENV) (once, ~25 s)"
	@rm -rf $(VENV) && mkdir -p $(dir $(VENV))
	@python3 -m venv $(VENV) >$(VENV).log 2>&1 \
	  || { echo "error: python3 -m venv $(VENV) failed (see $(VENV).log)"; exit 1; }
	@$(VENV_PY) -m pip install -q --disable-pip-version-check --no-input \
	    matplotlib==$(MPL_VERSION) numpy==$(NUMPY_VERSION) >>$(VENV).log 2>&1 \
	  || { echo "error: pip install matplotlib==$(MPL_VERSION) numpy==$(NUMPY_VERSION) failed (see $(VENV).log)"; exit 1; }
	@touch $@

.PHONY: venv
venv: $(VENV)/ok  ## [build] Python venv with matplotlib for plots (build/venv)
