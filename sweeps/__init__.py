"""Sweeps outside CI, recorded in doc/"""
