"""fujin-sense support code."""
