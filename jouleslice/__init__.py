"""Charge-recovery datapath slices for IHP SG13G2: flow, characterisation and study."""
