//! `rebank`: the Rebank cell generator.
//!
//!   rebank build <cell> [--cells DIR] [--build DIR] [--lef DIR]
//!   rebank rules      print the rule table (kit rule name, value in nm, what it limits)
//!
//! Data flows one way: spec + CDL -> netlist -> placement -> routing -> geometry -> re-check
//! -> views (.mag, GDS, LEF).  Nothing is written unless the re-check passes.

mod check;
mod compose;
mod gds;
mod geom;
mod io;
mod layout;
mod lef;
mod mag;
mod netlist;
mod place;
mod record;
mod route;
mod rules;
mod solver;

use std::path::{Path, PathBuf};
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
    let nl = read_cell(&a.cells, &a.cell, &a.set)?;
    let t0 = Instant::now();
    let drawn = match compose::parts(&nl.spec)? {
        Some(parts) => draw_composite(a, &nl, &parts)?,
        None => draw(&nl)?,
    };
    write_views(a, &nl, &drawn, t0)?;
    // The record of the drawing, for composite cells made of this one (written last: a record
    // exists only beside the views it was drawn with).
    if let Some(p) = &drawn.placement {
        io::write_atomic(&record_path(a, &nl.cell), record::text(&record::fingerprint(&nl)?, p, &drawn.routing).as_bytes())?;
    }
    Ok(())
}

fn record_path(a: &Args, cell: &str) -> PathBuf {
    a.build.join("drawn").join(format!("{cell}.txt"))
}

/// Read `<cells>/<cell>/<cell>.spec` and `.cdl`, with spec parameters overridden by `set`.
fn read_cell(cells: &Path, cell: &str, set: &[(String, String)]) -> Result<netlist::Netlist, String> {
    let dir = cells.join(cell);
    let mut spec = netlist::read_spec(&dir.join(format!("{cell}.spec")))?;
    for (k, v) in set {
        if !spec.params.contains_key(k) {
            return Err(format!("--set {k}: {} has no parameter '{k}'", spec.path.display()));
        }
        spec.params.insert(k.clone(), v.clone());
    }
    let cdl = dir.join(format!("{cell}.cdl"));
    let nl = netlist::read_cdl(&cdl, cell, spec)?;
    for d in &nl.devices {
        layout::fits_row(d).map_err(|e| format!("{}:{}: {e}", cdl.display(), d.line))?;
    }
    Ok(nl)
}

/// A placed and routed cell, before assembly (a composite cell has no placement of its own).
struct Drawn {
    frontend: layout::Frontend,
    routing: layout::Routing,
    placement: Option<place::Placement>,
    placement_cost: i64,
}

/// Place and route a cell of transistors: at its spec's `sites`, or searching upward from the
/// lower bound of its rows.
fn draw(nl: &netlist::Netlist) -> Result<Drawn, String> {
    let bound = place::min_sites(nl);
    // `sites` in the spec is the width the cell is drawn at (found once by a search from the
    // lower bound and kept, as a designer fixes a cell's width); without it the generator
    // searches upward from the bound, to `max_sites` if given.
    let (lower, upper) = match spec_number(&nl.spec, "sites")? {
        Some(s) if s < bound => {
            return Err(format!("{}: sites = {s} is below the {bound} sites the rows of {} need", nl.spec.path.display(), nl.cell));
        }
        Some(s) => (s, s),
        None => (bound, spec_number(&nl.spec, "max_sites")?.unwrap_or(bound + 8)),
    };
    for sites in lower..=upper {
        // Each width in a thread of its own, so in a z3 context of its own: the answer at a width
        // never depends on the widths tried before it (a width fixed by `sites` repeats the search).
        // 64 MiB of stack, as a main thread has at least: z3 recurses deeply on large models.
        let drawn = std::thread::scope(|s| {
            let width = std::thread::Builder::new().stack_size(64 << 20).spawn_scoped(s, || draw_at(nl, sites));
            width.map_err(|e| format!("internal: cannot start a solver thread: {e}"))?.join().map_err(|_| "internal: a solver thread panicked".to_string())?
        })?;
        if let Some(d) = drawn {
            return Ok(d);
        }
    }
    Err(format!("{}: {} cannot be placed and routed in the 2.72 um row within {} sites", nl.spec.path.with_extension("cdl").display(), nl.cell, upper))
}

/// Place and route `nl` at `sites`; None if no placement tried routes.
fn draw_at(nl: &netlist::Netlist, sites: usize) -> Result<Option<Drawn>, String> {
    eprintln!("rebank: {}: trying {} sites", nl.cell, sites);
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
            Err(why) if debug() => eprintln!("  skipped: {why}"),
            Err(_) => {}
        }
    }
    // The cheapest first.
    found.sort_by_key(|(p, _)| p.cost);
    for (attempt, (p, f)) in found.into_iter().enumerate() {
        if debug() {
            eprintln!("{:?}\ncandidates {}", p, f.candidates.len());
        }
        let tr = Instant::now();
        match route::Router::new(nl, &f).solve(Z3::new()) {
            Some(r) => return Ok(Some(Drawn { frontend: f, routing: r, placement_cost: p.cost, placement: Some(p) })),
            None => eprintln!("rebank: {}: placement {} at {} sites does not route ({:.1} s)", nl.cell, attempt + 1, sites, tr.elapsed().as_secs_f64()),
        }
    }
    Ok(None)
}

/// A composite cell (compose.rs): each part drawn as its own build draws it, the parts side by
/// side, and only the nets joining them routed.
fn draw_composite(a: &Args, nl: &netlist::Netlist, parts: &[compose::Part]) -> Result<Drawn, String> {
    let here = nl.spec.path.display().to_string();
    if nl.spec.params.contains_key("sites") {
        return Err(format!("{here}: a composite cell takes its width from its parts; drop 'sites'"));
    }
    let mut used = vec![false; nl.devices.len()];
    let mut drawn = Vec::new();
    let mut maps = Vec::new();
    for part in parts {
        let pnl = read_cell(&a.cells, &part.cell, &[]).map_err(|e| format!("{here}: part {}: {e}", part.cell))?;
        if spec_number(&pnl.spec, "sites")?.is_none() {
            return Err(format!("{here}: part {} has no fixed 'sites' in its spec", part.cell));
        }
        maps.push(compose::net_map(&pnl, &part.suffix, nl, &mut used).map_err(|e| format!("{here}: {e}"))?);
        // The part as its own build drew it (its record), or drawn here the same way.
        let recorded = record::read(&record_path(a, &part.cell), &record::fingerprint(&pnl)?).filter(|(p, _)| place::verify(&pnl, p).is_ok());
        match recorded {
            Some((p, r)) => {
                eprintln!("rebank: {}: part {} as recorded by its build", nl.cell, part.cell);
                let f = layout::frontend(&pnl, &p)?;
                drawn.push(Drawn { frontend: f, routing: r, placement_cost: p.cost, placement: Some(p) });
            }
            None => {
                eprintln!("rebank: {}: drawing part {}", nl.cell, part.cell);
                drawn.push(draw(&pnl)?);
            }
        }
    }
    if let Some(i) = used.iter().position(|u| !u) {
        return Err(format!("{here}: device {} of the CDL is in none of the parts", nl.devices[i].name));
    }
    for pin in nl.signal_pins() {
        if !maps.iter().any(|m| m.values().any(|n| *n == pin)) {
            return Err(format!("{here}: pin {pin} is no net of any part"));
        }
    }
    let laid: Vec<compose::PartDrawing> =
        drawn.iter().zip(&maps).zip(parts).map(|((d, m), p)| compose::PartDrawing { frontend: &d.frontend, routing: &d.routing, map: m, mirror: p.mirror }).collect();
    let joining = compose::joining_nets(&maps);
    let (f, preset, seams) = compose::join(&laid, &joining).map_err(|e| format!("{here}: {e}"))?;
    // The seams open step by step: the narrowest opening that routes keeps most of the parts' wiring.
    for cols in SEAM_COLS {
        eprintln!("rebank: {}: {} sites, routing {} with {cols} columns open at each seam", nl.cell, f.sites, joining.join(" "));
        let open: Vec<(usize, usize)> = seams.iter().map(|&c| (c.saturating_sub(cols), c + cols)).collect();
        let router = route::Router::new(nl, &f).with_preset(&preset, &joining, &open).map_err(|e| format!("internal: {e}"))?;
        router.drawable().map_err(|e| format!("{here}: {e}"))?;
        if let Some(r) = router.solve(Z3::new()) {
            return Ok(Drawn { frontend: f, routing: r, placement: None, placement_cost: drawn.iter().map(|d| d.placement_cost).sum() });
        }
    }
    Err(format!("{here}: the nets {} joining the parts cannot be routed, even with {} columns open at each seam", joining.join(", "), SEAM_COLS[SEAM_COLS.len() - 1]))
}
/// Assemble the drawn cell, re-check it in Rust, and only then write GDS, .mag, LEF and stats.
fn write_views(a: &Args, nl: &netlist::Netlist, d: &Drawn, t0: Instant) -> Result<(), String> {
    let (f, r) = (&d.frontend, &d.routing);
    let cell = layout::assemble(nl, f, r);
    let mut errs = check::geometry(&cell);
    errs.extend(check::connectivity(nl, &cell));
    errs.extend(check::pin_access(&nl.signal_pins(), &cell));
    if !errs.is_empty() {
        if debug() {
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
        d.placement_cost,
        secs
    );
    io::write_atomic(&a.build.join("stats").join(format!("{}.txt", a.cell)), stats.as_bytes())?;
    eprintln!("rebank: {}: {} sites, {} transistors, {:.1} s", a.cell, cell.sites, nl.devices.len(), secs);
    Ok(())
}

fn debug() -> bool {
    std::env::var_os("REBANK_DEBUG").is_some()
}

/// Grid columns each side of a seam between the parts of a composite cell in which the parts'
/// routing is dropped and routed again with the joining nets, tried in turn.
const SEAM_COLS: [usize; 4] = [10, 14, 18, 24];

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
