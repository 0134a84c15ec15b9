//! The solver shim: one small trait for Boolean models with pseudo-Boolean bounds, and its
//! z3 implementation.  Nothing else in the generator touches z3.

use std::time::Duration;

/// A literal: variable index and polarity.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Lit {
    pub var: u32,
    pub neg: bool,
}

impl std::ops::Not for Lit {
    type Output = Lit;
    fn not(self) -> Lit {
        Lit { var: self.var, neg: !self.neg }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Outcome {
    Sat,
    Unsat,
    /// Out of time: no answer either way.
    Unknown,
}

/// What the placement and routing models need from a solver.
pub trait Sat {
    fn new_var(&mut self) -> Lit;
    /// At least one literal holds.
    fn clause(&mut self, lits: &[Lit]);
    /// sum(weight * lit) <= bound.
    fn pb_le(&mut self, terms: &[(Lit, i32)], bound: i32);
    /// Solve under the given assumptions within `limit`.
    fn solve(&mut self, assumptions: &[Lit], limit: Duration) -> Outcome;
    /// Value of a literal in the last model.
    fn value(&self, l: Lit) -> bool;

    fn implies(&mut self, a: Lit, b: Lit) {
        self.clause(&[!a, b]);
    }
    fn at_most_one(&mut self, lits: &[Lit]) {
        if lits.len() > 1 {
            self.pb_le(&lits.iter().map(|&l| (l, 1)).collect::<Vec<_>>(), 1);
        }
    }
    fn exactly_one(&mut self, lits: &[Lit]) {
        self.clause(lits);
        self.at_most_one(lits);
    }
    /// A fresh literal equal to the AND of `lits`.
    fn and(&mut self, lits: &[Lit]) -> Lit {
        let v = self.new_var();
        for &l in lits {
            self.implies(v, l);
        }
        let mut c: Vec<Lit> = lits.iter().map(|&l| !l).collect();
        c.push(v);
        self.clause(&c);
        v
    }
    /// A fresh literal equal to the OR of `lits`.
    fn or(&mut self, lits: &[Lit]) -> Lit {
        let v = self.new_var();
        for &l in lits {
            self.implies(l, v);
        }
        let mut c: Vec<Lit> = lits.to_vec();
        c.push(!v);
        self.clause(&c);
        v
    }
}

/// z3 over the system libz3, with a fixed random seed so answers are repeatable.
pub struct Z3 {
    solver: z3::Solver,
    vars: Vec<z3::ast::Bool>,
    values: Vec<bool>,
}

impl Z3 {
    pub fn new() -> Z3 {
        let solver = z3::Solver::new();
        let mut p = z3::Params::new();
        // Only the solver-level seed: libz3 4.13 silently dropped an assertion made after
        // "sat.random_seed" was set on a solver (see the unit test).
        p.set_u32("random_seed", 1);
        solver.set_params(&p);
        Z3 { solver, vars: Vec::new(), values: Vec::new() }
    }
    fn assert(&mut self, c: z3::ast::Bool) {
        self.solver.assert(&c);
    }
    fn ast(&self, l: Lit) -> z3::ast::Bool {
        let v = &self.vars[l.var as usize];
        if l.neg {
            v.not()
        } else {
            v.clone()
        }
    }
}

impl Default for Z3 {
    fn default() -> Self {
        Z3::new()
    }
}

impl Sat for Z3 {
    fn new_var(&mut self) -> Lit {
        let i = self.vars.len() as u32;
        self.vars.push(z3::ast::Bool::fresh_const("v"));
        Lit { var: i, neg: false }
    }
    fn clause(&mut self, lits: &[Lit]) {
        let a: Vec<z3::ast::Bool> = lits.iter().map(|&l| self.ast(l)).collect();
        self.assert(z3::ast::Bool::or(&a));
    }
    fn pb_le(&mut self, terms: &[(Lit, i32)], bound: i32) {
        let a: Vec<z3::ast::Bool> = terms.iter().map(|&(l, _)| self.ast(l)).collect();
        let t: Vec<(&z3::ast::Bool, i32)> = a.iter().zip(terms).map(|(b, &(_, w))| (b, w)).collect();
        let c = z3::ast::Bool::pb_le(&t, bound);
        self.assert(c);
    }
    fn solve(&mut self, assumptions: &[Lit], limit: Duration) -> Outcome {
        let mut p = z3::Params::new();
        p.set_u32("timeout", limit.as_millis().min(u32::MAX as u128) as u32);
        self.solver.set_params(&p);
        let a: Vec<z3::ast::Bool> = assumptions.iter().map(|&l| self.ast(l)).collect();
        if let Some(path) = std::env::var_os("REBANK_SMT") {
            let _ = std::fs::write(path, self.solver.to_smt2());
        }
        match self.solver.check_assumptions(&a) {
            z3::SatResult::Sat => {
                let m = self.solver.get_model().expect("z3 gave sat without a model");
                self.values = self
                    .vars
                    .iter()
                    .map(|v| m.eval(v, true).and_then(|b| b.as_bool()).unwrap_or(false))
                    .collect();
                Outcome::Sat
            }
            z3::SatResult::Unsat => Outcome::Unsat,
            z3::SatResult::Unknown => Outcome::Unknown,
        }
    }
    fn value(&self, l: Lit) -> bool {
        self.values[l.var as usize] ^ l.neg
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Catches the libz3 4.13 fault where a solver parameter lost an assertion.
    #[test]
    fn exactly_one_holds() {
        let mut other = Z3::new();
        for _ in 0..5 {
            other.new_var();
        }
        let mut s = Z3::new();
        let a = s.new_var();
        let b = s.new_var();
        s.exactly_one(&[a, b]);
        s.pb_le(&[(a, 3), (b, 5)], 4);
        assert_eq!(s.solve(&[], Duration::from_secs(5)), Outcome::Sat);
        assert!(s.value(a) ^ s.value(b));
        assert!(s.value(a));
    }
}
