"""Sized device"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    model: str
    w: float
    l: float
    reason: str
