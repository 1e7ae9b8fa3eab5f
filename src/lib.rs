pub mod kit;
pub mod ngspice;
pub mod samples;
