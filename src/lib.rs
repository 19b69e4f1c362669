// ======================================================================
// lib.rs    EmitCells stages, one module each
// ======================================================================

pub mod check;
pub mod draw;
pub mod netlist;
pub mod place;
pub mod rules;
pub mod template;
