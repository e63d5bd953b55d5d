"""Agreement of otlibcheck's pin_access check with OpenROAD's detailed router."""
