"""Layout checks run on the built GDS with the Python that has klayout."""
