"""Plexbit: dense storage cells for IHP SG13G2."""
