"""puffwake: design tools of the 2.45 GHz OOK wake-up receiver IP on IHP SG13G2.

Modules:
  xfmr  -- the cross-quality-factor transformer solver (Bloch and Socher,
           "Beyond the Smith Chart", IEEE Microwave Magazine, 2014)
  gmid  -- gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice sweeps
"""
