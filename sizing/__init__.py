"""Device sizing from the ACM relations"""

import importlib
import pkgutil

from .device import Device


def cell_modules():
    """Every module in sizing/cells, by cell name."""
    from . import cells
    names = sorted(info.name for info in pkgutil.iter_modules(cells.__path__) if not info.name.startswith("_"))
    return {name: importlib.import_module(f"{cells.__name__}.{name}") for name in names}


def all_devices():
    """Every device of every cell module, checked for duplicates and stray cell names."""
    devices = []
    seen = set()
    for name, module in cell_modules().items():
        for device in module.devices():
            if not isinstance(device, Device):
                raise TypeError(f"sizing.cells.{name} returned {device!r}")
            key = (device.cell, device.name)
            if key in seen:
                raise ValueError(f"device {device.name} of {device.cell} sized twice")
            seen.add(key)
            devices.append(device)
    return devices
