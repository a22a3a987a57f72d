"""Reduced-swing clock cells for IHP SG13G2."""
