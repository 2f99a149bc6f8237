"""zammuxbank measurements and reference equations."""
