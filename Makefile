PYTHON ?= python3
CONFIG := signoff/quietrail.toml
BENCHES := dc noise psrr loop startup loadstep ota
B ?= dc
C ?= tt

.PHONY: all tables sizes characterise check test signoff sim clean

all: tables sizes characterise

tables:
	$(PYTHON) design/gmid.py

sizes: tables
	$(PYTHON) design/size.py

# every bench once at the typical corner, then the table of rows
characterise:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

sim:
	signoff sim $(CONFIG) $(B) --corner $(C)

clean:
	rm -rf build
