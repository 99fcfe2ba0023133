"""Demonstrators: NAND chains after the thesis, later the scan register."""
