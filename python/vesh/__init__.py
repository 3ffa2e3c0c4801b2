# vesh design tools

__version__ = "0.1.0"
