# Views targets, to be included by the top Makefile (`include views/views.mk`); uses its PY, BUILD, JOBS.
.PHONY: views views-char views-check

views: cells ## LEF (+ site LEF), Verilog and Liberty of every cell into views/lib
	$(PY) views/build_views.py --cells $(BUILD)/cells --out views/lib --physical-data
	$(PY) -m signoff.view_sources --write --cells $(BUILD)/cells

views-char: cells ## NLDM characterisation (extracted netlists, typ + slow + fast) of cells whose data is stale, pin caps and leakage of the untimed cells, then views
	$(PY) views/characterise.py --gds-dir $(BUILD)/cells --jobs $(JOBS) --stale
	$(PY) views/build_views.py --cells $(BUILD)/cells --out views/lib --physical-data
	$(PY) views/untimed_char.py --gds-dir $(BUILD)/cells --jobs $(JOBS)
	$(PY) views/build_views.py --cells $(BUILD)/cells --out views/lib --physical-data
	$(PY) -m signoff.view_sources --write --cells $(BUILD)/cells

views-check: cells ## LEF pins on their GDS shapes; one arc per cell re-simulated within 10 %
	$(PY) -m views.check_lef --lef views/lib/imslice.lef --gds-dir $(BUILD)/cells
	$(PY) views/check_resim.py --lib views/lib/imslice_typ.lib --corner typ --gds-dir $(BUILD)/cells --jobs $(JOBS)
	$(PY) views/check_resim.py --lib views/lib/imslice_slow.lib --corner slow --gds-dir $(BUILD)/cells --jobs $(JOBS)
	$(PY) views/check_resim.py --lib views/lib/imslice_fast.lib --corner fast --gds-dir $(BUILD)/cells --jobs $(JOBS)
