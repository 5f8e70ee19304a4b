"""Statistical model of the riceye lane."""
