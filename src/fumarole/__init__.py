"""fumarole-sizer: sizes and draws switched-capacitor readout blocks on SKY130."""

__version__ = "0.1.0"
