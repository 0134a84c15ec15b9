//! `rebank`: the Rebank cell generator.
//!
//!   rebank build <cell> [--cells DIR] [--build DIR] [--lef DIR]
//!   rebank rules      print the rule table (kit rule name, value in nm, what it limits)
//!
//! Data flows one way: spec + CDL -> netlist -> placement -> routing -> geometry -> re-check
//! -> views (.mag, GDS, LEF).  Nothing is written unless the re-check passes.

mod check;
mod gds;
mod geom;
mod io;
mod layout;
mod lef;
mod mag;
mod netlist;
mod place;
mod route;
mod rules;
mod solver;

use std::path::PathBuf;
use std::time::Instant;

use solver::Z3;

struct Args {
    cell: String,
    cells: PathBuf,
    build: PathBuf,
    lef: PathBuf,
    /// Spec parameters overridden on the command line (a delay_l sweep, say).
    set: Vec<(String, String)>,
}

fn parse_args() -> Result<Args, String> {
    let mut it = std::env::args().skip(1);
    let usage = "usage: rebank build <cell> [--cells DIR] [--build DIR] [--lef DIR] [--set KEY=VALUE ...]\n       rebank rules";
    match it.next().as_deref() {
        Some("build") => {}
        Some("rules") => {
            // The rule table, for review against the kit's decks.
            for r in rules::ALL {
                println!("{:<16} {:>8}  {}", r.name, r.nm, r.what);
            }
            std::process::exit(0);
        }
        _ => return Err(usage.into()),
    }
    let mut a = Args { cell: String::new(), cells: "cells".into(), build: "build".into(), lef: "lef".into(), set: Vec::new() };
    while let Some(x) = it.next() {
        let mut val = |name: &str| it.next().ok_or(format!("{name} needs a value"));
        match x.as_str() {
            "--cells" => a.cells = val("--cells")?.into(),
            "--build" => a.build = val("--build")?.into(),
            "--lef" => a.lef = val("--lef")?.into(),
            "--set" => {
                let kv = val("--set")?;
                let (k, v) = kv.split_once('=').ok_or(format!("--set wants KEY=VALUE, got '{kv}'"))?;
                a.set.push((k.trim().to_string(), v.trim().to_string()));
            }
            _ if x.starts_with('-') => return Err(format!("unknown option {x}\n{usage}")),
            _ if a.cell.is_empty() => a.cell = x,
            _ => return Err(usage.into()),
        }
    }
    if a.cell.is_empty() {
        return Err(usage.into());
    }
    Ok(a)
}

fn build(a: &Args) -> Result<(), String> {
    let dir = a.cells.join(&a.cell);
    let mut spec = netlist::read_spec(&dir.join(format!("{}.spec", a.cell)))?;
    for (k, v) in &a.set {
        if !spec.params.contains_key(k) {
            return Err(format!("--set {k}: {} has no parameter '{k}'", spec.path.display()));
        }
        spec.params.insert(k.clone(), v.clone());
    }
    let max_sites = spec_number(&spec, "max_sites")?;
    let cdl = dir.join(format!("{}.cdl", a.cell));
    let nl = netlist::read_cdl(&cdl, &a.cell, spec)?;
    for d in &nl.devices {
        layout::fits_row(d).map_err(|e| format!("{}:{}: {e}", cdl.display(), d.line))?;
    }
    let t0 = Instant::now();
    let bound = place::min_sites(&nl);
    // `sites` in the spec is the width the cell is drawn at (found once by a search from the
    // lower bound and kept, as a designer fixes a cell's width); without it the generator
    // searches upward from the bound, to `max_sites` if given.
    let (lower, upper) = match spec_number(&nl.spec, "sites")? {
        Some(s) if s < bound => {
            return Err(format!("{}: sites = {s} is below the {bound} sites the rows of {} need", nl.spec.path.display(), a.cell));
        }
        Some(s) => (s, s),
        None => (bound, max_sites.unwrap_or(bound + 8)),
    };
    for sites in lower..=upper {
        // Each width in a thread of its own, so in a z3 context of its own: the answer at a width
        // never depends on the widths tried before it (a width fixed by `sites` repeats the search).
        // 64 MiB of stack, as a main thread has at least: z3 recurses deeply on large models.
        let done = std::thread::scope(|s| {
            let width = std::thread::Builder::new().stack_size(64 << 20).spawn_scoped(s, || try_width(a, &nl, sites, t0));
            width.map_err(|e| format!("internal: cannot start a solver thread: {e}"))?.join().map_err(|_| "internal: a solver thread panicked".to_string())?
        })?;
        if done {
            return Ok(());
        }
    }
    Err(format!("{}: {} cannot be placed and routed in the 2.72 um row within {} sites", cdl.display(), a.cell, upper))
}

/// Place and route `nl` at `sites` and write its views; false if no placement tried routes.
fn try_width(a: &Args, nl: &netlist::Netlist, sites: usize, t0: Instant) -> Result<bool, String> {
    eprintln!("rebank: {}: trying {} sites", a.cell, sites);
    let mut pm = place::PlaceModel::new(Z3::smt(), nl, sites);
    // Placements at this width whose every gate has a legal poly contact and every pin an
    // access node, in the order the model yields them (cheapest first).
    let mut found = Vec::new();
    for _ in 0..DRAWS_PER_WIDTH {
        if found.len() == PLACEMENTS_PER_WIDTH {
            break;
        }
        let Some(p) = pm.next(nl, PLACE_RLIMIT) else { break };
        place::verify(nl, &p).map_err(|e| format!("internal: solver placement failed its re-check: {e}"))?;
        let f = layout::frontend(nl, &p)?;
        match route::Router::new(nl, &f).drawable() {
            Ok(()) => found.push((p, f)),
            Err(why) if std::env::var_os("REBANK_DEBUG").is_some() => eprintln!("  skipped: {why}"),
            Err(_) => {}
        }
    }
    // The cheapest first.
    found.sort_by_key(|(p, _)| p.cost);
    for (attempt, (p, f)) in found.into_iter().enumerate() {
        if std::env::var_os("REBANK_DEBUG").is_some() {
            eprintln!("{:?}\ncandidates {}", p, f.candidates.len());
        }
        let tr = Instant::now();
        let router = route::Router::new(nl, &f);
        let Some(r) = router.solve(Z3::new()) else {
            eprintln!("rebank: {}: placement {} at {} sites does not route ({:.1} s)", a.cell, attempt + 1, sites, tr.elapsed().as_secs_f64());
            continue;
        };
        let cell = layout::assemble(nl, &f, &r);
        let mut errs = check::geometry(&cell);
        errs.extend(check::connectivity(nl, &cell));
        if !errs.is_empty() {
            if std::env::var_os("REBANK_DEBUG").is_some() {
                eprintln!("{:?}", r);
                for (&si, &ci) in &r.pads {
                    eprintln!("pad seg {} {}: li {:?} poly {:?}", si, f.segments[si].net, f.candidates[ci].li, f.candidates[ci].poly);
                }
                for c in &f.contacts {
                    eprintln!("contact {}: {:?}", c.net, c.li);
                }
            }
            return Err(format!("internal: {} failed the Rust re-check:\n  {}", a.cell, errs.join("\n  ")));
        }
        let secs = t0.elapsed().as_secs_f64();
        gds::write(&cell, &a.build.join("gds").join(format!("{}.gds", a.cell)))?;
        mag::write(nl, &cell, &a.build.join("mag").join(format!("{}.mag", a.cell)))?;
        lef::write(nl, &cell, &a.lef.join(format!("{}.lef", a.cell)))?;
        let stats = format!(
            "cell={}\nsites={}\nwidth_um={}\narea_um2={:.4}\ntransistors={}\ngate_segments={}\nplacement_cost={}\nsolver_s={:.2}\n",
            a.cell,
            cell.sites,
            geom::um(cell.width),
            (cell.width * rules::template::HEIGHT) as f64 / 1e6,
            nl.devices.len(),
            f.segments.len(),
            p.cost,
            secs
        );
        io::write_atomic(&a.build.join("stats").join(format!("{}.txt", a.cell)), stats.as_bytes())?;
        eprintln!("rebank: {}: {} sites, {} transistors, {:.1} s", a.cell, cell.sites, nl.devices.len(), secs);
        return Ok(true);
    }
    Ok(false)
}

/// Placements drawn at one width, placements routed (the cheapest that can be drawn) before the
/// next width, and the work budget of each placement solver call (z3 rlimit: counted, so the
/// result never depends on the machine's load).
const DRAWS_PER_WIDTH: usize = 40;
const PLACEMENTS_PER_WIDTH: usize = 4;
const PLACE_RLIMIT: u64 = 20_000_000;

/// A whole-number spec parameter, if given.
fn spec_number(spec: &netlist::Spec, key: &str) -> Result<Option<usize>, String> {
    match spec.params.get(key) {
        Some(v) => v.parse().map(Some).map_err(|_| format!("{}: {key} '{v}' is not a whole number", spec.path.display())),
        None => Ok(None),
    }
}

fn main() {
    let r = parse_args().and_then(|a| build(&a));
    if let Err(e) = r {
        eprintln!("rebank: error: {e}");
        std::process::exit(1);
    }
}
