pub mod cache;
pub mod characterise;
pub mod deck;
pub mod kit;
pub mod liberty;
pub mod logic;
pub mod measure;
pub mod pool;
