// Sample statistics

pub mod sigma;

pub use sigma::{mean, semi_deviations, side_counts, std_dev};
