pub mod expression;
pub mod minimax;
pub mod target;
