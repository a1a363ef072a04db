"""Measurement code of the ebedge-sentry benches."""
