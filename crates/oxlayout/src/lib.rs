pub mod cdl;
pub mod cell;
pub mod gds;
pub mod geom;
pub mod lef;
pub mod mag;
pub mod source;
pub mod template;
