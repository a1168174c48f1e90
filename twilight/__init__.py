"""Ageing-aware Liberty for the SG13G2 sequential cells."""

LABEL = "assumed ageing model, not foundry data"
