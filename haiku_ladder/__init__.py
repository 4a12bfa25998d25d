"""Measurement, model and trim code of the haiku-ladder SC lowpass."""
