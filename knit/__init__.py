"""KNIT: measurement and sizing code for the KNIT ToT front end (IHP SG13G2)."""
