Test input for tests/test_views.py only: two made-up cells (`views_tnand`, a 2-input DCVS NAND,
and `views_ttap`, a tap) and characterisation data whose numbers are invented round values.
Nothing here is library data; make_gds.py draws a toy GDS for the cells at test time (never committed).
