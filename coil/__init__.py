"""Coil model and channel writer for the Gelic coupled coils."""
