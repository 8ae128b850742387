"""2.44 GHz low-noise amplifier: measurement, trim and sizing code."""
