// ======================================================================
// lib.rs    EmitCells stages, one module each
// ======================================================================

pub mod access;
pub mod answer;
pub mod characterise;
pub mod check;
pub mod connect;
pub mod constraints;
pub mod cpsat;
pub mod draw;
pub mod geometry;
pub mod grid;
pub mod landing;
pub mod lef_reader;
pub mod liberty;
pub mod netlist;
pub mod ngspice;
pub mod place;
pub mod placement;
pub mod plan;
pub mod problem;
pub mod proposal;
pub mod routing;
pub mod rules;
pub mod search;
pub mod solver;
pub mod template;
pub mod verilog;
