pub mod cell;
pub mod drift;
pub mod config;
pub mod kit;
pub mod liberty;
pub mod ngspice;
pub mod samples;
pub mod stats;
