"""Sign-off harness: kit KLayout DRC/LVS and Magic/netgen, one API (common.py) for CLI and tests."""
