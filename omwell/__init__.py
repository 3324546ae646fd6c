"""Omwell: a double-height standard-cell library for IHP SG13G2 with isolated p-wells."""
