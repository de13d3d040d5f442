"""Sizing tool and array compiler for a 6T SRAM bitcell on SKY130."""

__version__ = "0.1.0"
