"""niscale: NLDM Liberty for IHP SG13G2 cells from a charge-based inverter delay model."""
