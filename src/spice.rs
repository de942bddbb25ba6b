//! ngspice decks, runs and the reading of what they print.
