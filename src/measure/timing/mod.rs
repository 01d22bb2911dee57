pub mod edge;
pub mod nldm;
pub mod reference;
