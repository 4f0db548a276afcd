"""Own checks."""
