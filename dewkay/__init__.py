"""Dewkay modulator: loop design, measurements and kit access."""
