"""Loop and phase-noise budget."""
