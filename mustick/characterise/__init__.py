"""Characteriser: NLDM tables, pin capacitance, leakage and internal energy from extracted netlists."""
