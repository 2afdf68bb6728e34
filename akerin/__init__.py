"""Akerin's Python: spice (run ngspice decks, read their tables, print figures) and measure
(figures from waveforms and edge lists). Import the submodules by name: akerin.spice, akerin.measure.
"""
