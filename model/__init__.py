"""Verilog-A channel model: per-corner fit, model bench and long records."""
