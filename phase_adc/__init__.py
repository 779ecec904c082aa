"""Phase-domain ADC macro: production trim, measurements and model."""
