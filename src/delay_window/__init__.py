"""delay-window: a clock-recovery front end on SKY130."""

__version__ = "0.1.0"
