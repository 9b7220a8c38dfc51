PYTHON ?= python3
CELLS = sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__nor2_2 sky130_fd_sc_hd__a21oi_1 \
        sky130_fd_sc_hd__o211ai_1 sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__xor2_1

.PHONY: install models test signoff

install:
	$(PYTHON) -m pip install -e '.[test]'

models:
	signoff extract signoff/leakfit.toml $(CELLS) --to build/netlists
	$(PYTHON) -m leakfit run

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/leakfit.toml
