//! Corner-scaled timing models of sg13g2 cells

pub mod arcs;
pub mod bench;
pub mod cache;
pub mod conditions;
pub mod count;
pub mod deck;
pub mod direct;
pub mod flow;
pub mod fit;
pub mod grid;
pub mod heldout_study;
pub mod kit;
pub mod liberty;
pub mod logic;
pub mod measurement_study;
pub mod measure;
pub mod ngspice;
pub mod pool;
pub mod reconstruct;
pub mod report;
pub mod sample;
pub mod shard;
pub mod spec;
pub mod study;
pub mod worker;
pub mod write_corner;
