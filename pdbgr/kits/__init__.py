"""Kit adapters."""

from importlib import import_module

ADAPTERS = {"sky130": "pdbgr.kits.sky130"}


class KitError(ValueError):
    pass


def kit(name):
    if name not in ADAPTERS:
        known = ", ".join(sorted(ADAPTERS))
        raise KitError(f"unknown kit '{name}' (this library draws for: {known})")
    return import_module(ADAPTERS[name]).Kit()
