"""gilt: gm/ID sizing, netlists and layouts for weak-inversion circuits on IHP SG13G2."""
