# help.mk -- `make help`: the knobs with their values, then the targets
# grouped by purpose (the [group] tag of each target's ## comment).

HELP_GROUPS := build verify bench views docs test

.PHONY: help
help:                                         ## [build] this list
	@echo "DaisyRectifier: make [target] [KNOB=value ...]"
	@echo
	@echo "knobs (value now):"
	@echo "  VARIANT     variant to build, one of variants/*.tcl     ($(VARIANT))"
	@echo "  JOBS        parallel jobs, ngspice processes, --mp     ($(JOBS))"
	@echo "  PDK_ROOT    folder holding ihp-sg13g2                   ($(PDK_ROOT))"
	@echo "  PYTHON_EXE  Python with the klayout module (kit decks)   ($(PYTHON_EXE))"
	@echo "  FAULT_VARIANT  variant the layout faults are planted in ($(FAULT_VARIANT))"
	@for g in $(HELP_GROUPS); do \
	  echo; echo "$$g:"; \
	  grep -hE '^[a-zA-Z_%/.-]+:.*## \['"$$g"'\]' $(MAKEFILE_LIST) \
	    | sed -E 's/^([^:]+):.*## \[[a-z]+\] */  \1\t/' | awk -F'\t' '{printf "  %-16s %s\n", $$1, $$2}' | sed 's/^    /  /'; \
	done
