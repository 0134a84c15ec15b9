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

/// An integer variable of a model (placement positions, costs).
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct IntVar(pub u32);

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
    /// An integer variable in lo..=hi.
    fn new_int(&mut self, lo: i64, hi: i64) -> IntVar;
    /// If every literal of `cond` holds: sum(coef * var) >= k.
    fn lin_ge(&mut self, cond: &[Lit], terms: &[(IntVar, i64)], k: i64);
    /// Value of an integer in the last model.
    fn int_value(&self, v: IntVar) -> i64;
    /// Resource budget of each later `solve` (z3's rlimit: counted work, not time, so the
    /// answer does not depend on the machine's load).  0: no limit.
    fn set_budget(&mut self, rlimit: u64);

    /// If `cond`: a - b >= k.
    fn diff_ge(&mut self, cond: &[Lit], a: IntVar, b: IntVar, k: i64) {
        self.lin_ge(cond, &[(a, 1), (b, -1)], k);
    }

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
    ints: Vec<z3::ast::Int>,
    int_values: Vec<i64>,
    rlimit: u64,
    /// Every Boolean constraint as asserted, so each model is re-checked in Rust.
    kept: Vec<(Vec<(Lit, i32)>, i32)>,
}

impl Z3 {
    /// A solver for models with integers (placement).
    pub fn new() -> Z3 {
        Z3::with(z3::Solver::new())
    }
    /// A solver for pure Boolean models with cardinality bounds (routing): z3's SAT core.
    pub fn boolean() -> Z3 {
        let z = Z3::with(z3::Solver::new_for_logic("QF_FD").expect("z3 knows the logic QF_FD"));
        if let Ok(v) = std::env::var("REBANK_SATP") {
            let mut p = z3::Params::new();
            for kv in v.split(',') {
                let (k, b) = kv.split_once('=').unwrap();
                p.set_bool(k, b == "true");
            }
            z.solver.set_params(&p);
        }
        z
    }
    fn with(solver: z3::Solver) -> Z3 {
        let mut p = z3::Params::new();
        // Only the solver-level seed: libz3 4.13 silently dropped an assertion made after
        // "sat.random_seed" was set on a solver (see the unit test).
        p.set_u32("random_seed", 1);
        solver.set_params(&p);
        Z3 { solver, vars: Vec::new(), values: Vec::new(), ints: Vec::new(), int_values: Vec::new(), rlimit: 0, kept: Vec::new() }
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
        // a clause is sum(!l) <= |l| - 1
        self.kept.push((lits.iter().map(|&l| (!l, 1)).collect(), lits.len() as i32 - 1));
        let a: Vec<z3::ast::Bool> = lits.iter().map(|&l| self.ast(l)).collect();
        self.assert(z3::ast::Bool::or(&a));
    }
    fn pb_le(&mut self, terms: &[(Lit, i32)], bound: i32) {
        self.kept.push((terms.to_vec(), bound));
        let a: Vec<z3::ast::Bool> = terms.iter().map(|&(l, _)| self.ast(l)).collect();
        let t: Vec<(&z3::ast::Bool, i32)> = a.iter().zip(terms).map(|(b, &(_, w))| (b, w)).collect();
        let c = z3::ast::Bool::pb_le(&t, bound);
        self.assert(c);
    }
    fn solve(&mut self, assumptions: &[Lit], limit: Duration) -> Outcome {
        let mut p = z3::Params::new();
        p.set_u32("timeout", limit.as_millis().min(u32::MAX as u128) as u32);
        if self.rlimit > 0 {
            p.set_u32("rlimit", self.rlimit.min(u32::MAX as u64) as u32);
        }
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
                self.int_values = self.ints.iter().map(|v| m.eval(v, true).and_then(|i| i.as_i64()).unwrap_or(0)).collect();
                if let Some(bad) = self.kept.iter().position(|(t, b)| t.iter().filter(|(l, _)| self.value(*l)).map(|(_, w)| w).sum::<i32>() > *b) {
                    panic!("z3 model violates constraint {bad}: {:?}", self.kept[bad]);
                }
                if let Some(a) = assumptions.iter().find(|&&a| !self.value(a)) {
                    panic!("z3 model violates assumption {a:?}");
                }
                Outcome::Sat
            }
            z3::SatResult::Unsat => Outcome::Unsat,
            z3::SatResult::Unknown => Outcome::Unknown,
        }
    }
    fn value(&self, l: Lit) -> bool {
        self.values[l.var as usize] ^ l.neg
    }
    fn new_int(&mut self, lo: i64, hi: i64) -> IntVar {
        let v = z3::ast::Int::fresh_const("i");
        self.solver.assert(&v.ge(z3::ast::Int::from_i64(lo)));
        self.solver.assert(&v.le(z3::ast::Int::from_i64(hi)));
        self.ints.push(v);
        IntVar(self.ints.len() as u32 - 1)
    }
    fn lin_ge(&mut self, cond: &[Lit], terms: &[(IntVar, i64)], k: i64) {
        let parts: Vec<z3::ast::Int> = terms.iter().map(|&(v, c)| &self.ints[v.0 as usize] * z3::ast::Int::from_i64(c)).collect();
        let sum = z3::ast::Int::add(&parts);
        let mut a: Vec<z3::ast::Bool> = cond.iter().map(|&l| self.ast(!l)).collect();
        a.push(sum.ge(z3::ast::Int::from_i64(k)));
        self.assert(z3::ast::Bool::or(&a));
    }
    fn int_value(&self, v: IntVar) -> i64 {
        self.int_values[v.0 as usize]
    }
    fn set_budget(&mut self, rlimit: u64) {
        self.rlimit = rlimit;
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

#[cfg(test)]
mod pb_tests {
    use super::*;
    #[test]
    fn pb_le_counts_in_sat_core() {
        let mut s = Z3::boolean();
        let c = s.new_var();
        let l: Vec<Lit> = (0..3).map(|_| s.new_var()).collect();
        // c -> exactly 2 of l
        let mut t: Vec<(Lit, i32)> = l.iter().map(|&x| (x, 1)).collect();
        t.push((c, 3));
        s.pb_le(&t, 2 + 3);
        let mut t: Vec<(Lit, i32)> = l.iter().map(|&x| (!x, 1)).collect();
        t.push((c, 3));
        s.pb_le(&t, 1 + 3);
        s.clause(&[c]);
        s.clause(&[!l[1]]);
        s.clause(&[!l[2]]);
        assert_eq!(s.solve(&[], Duration::from_secs(5)), Outcome::Unsat);
    }
}
