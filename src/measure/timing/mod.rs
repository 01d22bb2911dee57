pub mod nldm;
pub mod reference;
