# Views targets, to be included by the top Makefile (`include views/views.mk`); uses its PY, BUILD, JOBS.
.PHONY: views views-char views-check dsl-arcs

views: cells ## LEF (+ site LEF), Verilog and Liberty of every cell into views/lib
	$(PY) views/build_views.py --cells $(BUILD)/cells --out views/lib --physical-data
	$(PY) -m signoff.view_sources --write --cells $(BUILD)/cells

views-char: cells ## NLDM characterisation (extracted netlists, typ + slow + fast) of cells whose data is stale, pin caps and leakage of the untimed cells, then views
	$(PY) views/characterise.py --gds-dir $(BUILD)/cells --jobs $(JOBS) --stale
	$(PY) views/build_views.py --cells $(BUILD)/cells --out views/lib --physical-data
	$(PY) views/untimed_char.py --gds-dir $(BUILD)/cells --jobs $(JOBS)
	$(PY) views/dsl_arcs.py --gds-dir $(BUILD)/cells --jobs $(JOBS)
	$(PY) views/build_views.py --cells $(BUILD)/cells --out views/lib --physical-data
	$(PY) -m signoff.view_sources --write --cells $(BUILD)/cells

dsl-arcs: cells ## Liberty arcs of the DSL cells (dsl gates, dsl_load, cmos2diff) at vref_bias's Vref, typ/slow/fast, every sensitising vector (about 3.5 min on 6 cores), then views
	$(PY) views/dsl_arcs.py --gds-dir $(BUILD)/cells --jobs $(JOBS)
	$(PY) views/build_views.py --cells $(BUILD)/cells --out views/lib --physical-data

views-check: cells ## LEF pins on their GDS shapes; every Liberty entry against an independent simulation (signoff/liberty_check.py)
	$(PY) -m views.check_lef --lef views/lib/imslice.lef --gds-dir $(BUILD)/cells
	$(PY) -m signoff.liberty_xcheck --corners typ slow fast --gds-dir $(BUILD)/cells --jobs $(JOBS)
