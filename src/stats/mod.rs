// Sample statistics

pub mod fit;
pub mod means;
pub mod sigma;
pub mod variance;

pub use sigma::{mean, semi_deviations, side_counts, std_dev};
