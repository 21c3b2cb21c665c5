//! In-cell grid maze router for the oxcade standard cells.
//!
//! The grid has two layers, li1 and met1, joined by mcon vias. Nets are
//! routed one at a time; see [`route`].

pub mod case;
mod grid;
mod route;

pub use grid::{landing_nodes, via_keepout, Grid, GridError, Layer, Node, Obstacle, MAX_COLUMNS, MAX_TRACKS};
pub use route::{route, Connection, NetRequest, RouteError, RoutedNet};
