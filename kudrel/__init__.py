"""kudrel: measurement, table building and correction reference for the kudrel pipeline ADC."""
