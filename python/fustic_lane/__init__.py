"""Transformer-feedback 5.8 GHz LNA: tester procedure and measurements."""
