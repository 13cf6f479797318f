"""JULEQ measurement and trim code."""
