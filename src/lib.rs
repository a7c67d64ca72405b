//! vicorner: corner-scaled Liberty, SDF and Verilog specify models of IHP sg13g2 standard cells
//! from few ngspice runs.

pub mod arcs;
pub mod bench;
pub mod cache;
pub mod conditions;
pub mod deck;
pub mod flow;
pub mod fit;
pub mod grid;
pub mod kit;
pub mod liberty;
pub mod logic;
pub mod measurement_study;
pub mod measure;
pub mod ngspice;
pub mod pool;
pub mod report;
pub mod shard;
pub mod spec;
pub mod study;
pub mod worker;
