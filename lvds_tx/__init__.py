"""Measurement and model code of the lvds_tx transmitter."""
