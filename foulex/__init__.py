"""Foulex design and measurement code."""
