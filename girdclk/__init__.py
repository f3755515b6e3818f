"""girdclk bench support."""
