"""Measurement code of the lvds_rx receiver."""
