"""puffwake: design tools of the 2.45 GHz OOK wake-up receiver IP on IHP SG13G2."""
