"""Sizing as code: the lecture's example, the operating-point tables and their lookup."""
