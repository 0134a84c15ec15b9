//! The solver shim: one small trait for Boolean models with pseudo-Boolean bounds (routing, in
//! z3's SAT core), an extension with integers and linear constraints (placement, in z3's SMT
//! core), and their z3 implementation.  Nothing else in the generator touches z3.  Every model
//! z3 returns is re-checked in Rust against every Boolean constraint that was asserted.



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
    /// Out of budget: no answer either way.
    Unknown,
}

/// What the placement and routing models need from a solver.
pub trait Sat {
    fn new_var(&mut self) -> Lit;
    /// At least one literal holds.
    fn clause(&mut self, lits: &[Lit]);
    /// sum(weight * lit) <= bound, weights positive.
    fn pb_le(&mut self, terms: &[(Lit, i32)], bound: i32);
    /// Solve under the given assumptions.
    fn solve(&mut self, assumptions: &[Lit]) -> Outcome;
    /// Value of a literal in the last model.
    fn value(&self, l: Lit) -> bool;
    /// Variables and constraints so far, for progress messages.
    fn size(&self) -> String {
        String::new()
    }
    /// Work budget of each later `solve` (z3's rlimit: counted work, not time, so the answer
    /// never depends on the machine's load).  0: no limit.
    fn set_budget(&mut self, rlimit: u64);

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
    /// A literal that is always true.
    fn truth(&mut self) -> Lit {
        let v = self.new_var();
        self.clause(&[v]);
        v
    }
}

/// An integer variable of an SMT model (the placement's gate columns and costs).
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct IntVar(pub u32);

/// Integers with linear constraints, for models that z3 solves in its SMT core.
pub trait Smt: Sat {
    /// An integer variable in lo..=hi.
    fn new_int(&mut self, lo: i64, hi: i64) -> IntVar;
    /// If every literal of `cond` holds: sum(coef * var) >= k.
    fn lin_ge(&mut self, cond: &[Lit], terms: &[(IntVar, i64)], k: i64);
    /// Value of an integer in the last model.
    fn int_value(&self, v: IntVar) -> i64;
    /// If `cond`: a - b >= k.
    fn diff_ge(&mut self, cond: &[Lit], a: IntVar, b: IntVar, k: i64) {
        self.lin_ge(cond, &[(a, 1), (b, -1)], k);
    }
}

/// z3 over the system libz3, with a fixed seed so answers repeat: `new` is its SAT core (logic
/// QF_FD, Boolean models), `smt` its general solver (models with integers).
pub struct Z3 {
    solver: z3::Solver,
    vars: Vec<z3::ast::Bool>,
    values: Vec<bool>,
    ints: Vec<z3::ast::Int>,
    int_values: Vec<i64>,
    rlimit: u64,
    /// Every constraint as asserted (clauses as sum(!l) <= |l| - 1), for the re-check.
    kept: Vec<(Vec<(Lit, i32)>, i32)>,
}

impl Z3 {
    pub fn new() -> Z3 {
        Z3::with(z3::Solver::new_for_logic("QF_FD").expect("z3 knows the logic QF_FD"))
    }
    pub fn smt() -> Z3 {
        Z3::with(z3::Solver::new())
    }
    fn with(solver: z3::Solver) -> Z3 {
        let mut p = z3::Params::new();
        // Only the solver-level seed: libz3 4.13 silently dropped an assertion made after
        // "sat.random_seed" was set on a solver (see the unit test).
        p.set_u32("random_seed", 1);
        solver.set_params(&p);
        Z3 { solver, vars: Vec::new(), values: Vec::new(), ints: Vec::new(), int_values: Vec::new(), rlimit: 0, kept: Vec::new() }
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
        self.kept.push((lits.iter().map(|&l| (!l, 1)).collect(), lits.len() as i32 - 1));
        let a: Vec<z3::ast::Bool> = lits.iter().map(|&l| self.ast(l)).collect();
        self.solver.assert(&z3::ast::Bool::or(&a));
    }
    fn pb_le(&mut self, terms: &[(Lit, i32)], bound: i32) {
        self.kept.push((terms.to_vec(), bound));
        let a: Vec<z3::ast::Bool> = terms.iter().map(|&(l, _)| self.ast(l)).collect();
        let t: Vec<(&z3::ast::Bool, i32)> = a.iter().zip(terms).map(|(b, &(_, w))| (b, w)).collect();
        self.solver.assert(&z3::ast::Bool::pb_le(&t, bound));
    }
    fn solve(&mut self, assumptions: &[Lit]) -> Outcome {
        let mut p = z3::Params::new();
        if self.rlimit > 0 {
            p.set_u32("rlimit", self.rlimit.min(u32::MAX as u64) as u32);
        }
        self.solver.set_params(&p);
        let a: Vec<z3::ast::Bool> = assumptions.iter().map(|&l| self.ast(l)).collect();
        if let Some(path) = std::env::var_os("REBANK_SMT") {
            if !std::path::Path::new(&path).exists() && self.ints.is_empty() {
                let _ = std::fs::write(path, self.solver.to_smt2());
            }
        }
        match self.solver.check_assumptions(&a) {
            z3::SatResult::Sat => {
                let m = self.solver.get_model().expect("z3 gave sat without a model");
                self.values = self.vars.iter().map(|v| m.eval(v, true).and_then(|b| b.as_bool()).unwrap_or(false)).collect();
                self.int_values = self.ints.iter().map(|v| m.eval(v, true).and_then(|i| i.as_i64()).unwrap_or(0)).collect();
                // Never trust the solver blindly.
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
    fn set_budget(&mut self, rlimit: u64) {
        self.rlimit = rlimit;
    }
    fn size(&self) -> String {
        format!("{} variables, {} constraints", self.vars.len(), self.kept.len())
    }
}

impl Smt for Z3 {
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
        self.solver.assert(&z3::ast::Bool::or(&a));
    }
    fn int_value(&self, v: IntVar) -> i64 {
        self.int_values[v.0 as usize]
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
        assert_eq!(s.solve(&[]), Outcome::Sat);
        assert!(s.value(a) ^ s.value(b));
        assert!(s.value(a));
    }
}
