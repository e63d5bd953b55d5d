"""otl12t characteriser: NLDM Liberty from ngspice runs on the extracted cells."""
