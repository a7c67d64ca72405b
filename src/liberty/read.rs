//! Liberty reader (nom).
