//! ngspice
