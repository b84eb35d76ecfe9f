"""Measurement code for the Impari benches."""
