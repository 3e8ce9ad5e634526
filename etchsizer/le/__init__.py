"""Logical-effort engine: stages, chain bench, fit and path sizing."""
