"""DULCE bench measurements."""
