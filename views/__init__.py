"""imslice views: block LEF, Verilog and Liberty generated from the cell descriptions (cells/*.cell),
the cell GDS (physical shapes) and the characterisation data (views/chardata)."""
