"""krecalram measurement and simulation helpers."""
