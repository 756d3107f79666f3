"""fukuro-rx measurement code."""
