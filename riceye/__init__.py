"""riceye receiver lane: benches, measurements and the statistical model."""
