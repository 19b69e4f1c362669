// ======================================================================
// lib.rs    EmitCells stages, one module each
// ======================================================================

pub mod check;
pub mod draw;
pub mod grid;
pub mod netlist;
pub mod place;
pub mod plan;
pub mod rules;
pub mod template;
