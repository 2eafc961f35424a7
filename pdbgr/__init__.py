"""Analog layout primitives and the pdbgr block."""
