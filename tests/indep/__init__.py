"""The independent Liberty bench (docs/spec.md section 6.2): its own ngspice decks (deck.py,
programme.py), waveform measurement (wave.py, measure.py), Liberty reader (liberty_read.py) and
comparison (compare.py), sharing with idring only the extracted netlists, the model lines, the
levels record, the ngspice runner and the cell records."""
