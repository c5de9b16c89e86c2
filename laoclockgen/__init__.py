"""Measurement and simulation helpers of laoclockgen."""
