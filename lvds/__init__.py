"""Measurement code that the transmitter and the receiver share."""
