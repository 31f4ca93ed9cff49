"""Sizing of multi-phase CML ring oscillators and LO phase selectors on SKY130."""
