"""Phase-domain model of the PLL."""
