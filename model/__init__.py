"""akitap's Python model: adaptation core (adapt.py), synthetic lane (synth_lane.py), bench vectors (vectors.py)."""
