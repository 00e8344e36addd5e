"""Sizing and measurement tools for diode-footed SRAM banks on sky130."""
