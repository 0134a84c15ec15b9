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
use std::time::{Duration, Instant};

use solver::Z3;

struct Args {
    cell: String,
    cells: PathBuf,
    build: PathBuf,
    lef: PathBuf,
}

fn parse_args() -> Result<Args, String> {
    let mut it = std::env::args().skip(1);
    let usage = "usage: rebank build <cell> [--cells DIR] [--build DIR] [--lef DIR]\n       rebank rules";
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
    let mut a = Args { cell: String::new(), cells: "cells".into(), build: "build".into(), lef: "lef".into() };
    while let Some(x) = it.next() {
        let mut val = |name: &str| it.next().ok_or(format!("{name} needs a value"));
        match x.as_str() {
            "--cells" => a.cells = val("--cells")?.into(),
            "--build" => a.build = val("--build")?.into(),
            "--lef" => a.lef = val("--lef")?.into(),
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
    let spec = netlist::read_spec(&dir.join(format!("{}.spec", a.cell)))?;
    let max_sites: Option<usize> = match spec.params.get("max_sites") {
        Some(v) => Some(v.parse().map_err(|_| format!("{}: max_sites '{v}' is not a number", dir.display()))?),
        None => None,
    };
    let cdl = dir.join(format!("{}.cdl", a.cell));
    let nl = netlist::read_cdl(&cdl, &a.cell, spec)?;
    for d in &nl.devices {
        layout::fits_row(d).map_err(|e| format!("{}:{}: {e}", cdl.display(), d.line))?;
    }
    let t0 = Instant::now();
    let per_row = |k| nl.devices.iter().filter(|d| d.kind == k).map(|d| place::span(d.l)).sum::<usize>();
    let lower = per_row(netlist::Kind::Nfet).max(per_row(netlist::Kind::Pfet)) + 2;
    let upper = max_sites.unwrap_or(lower + 8);
    for sites in lower..=upper {
        eprintln!("rebank: {}: trying {} sites", a.cell, sites);
        let Some(mut pm) = place::PlaceModel::new(Z3::new(), &nl, sites) else { continue };
        for attempt in 0..4 {
            let Some(p) = pm.next(&nl, Duration::from_secs(20)) else { break };
            place::verify(&nl, &p).map_err(|e| format!("internal: solver placement failed its re-check: {e}"))?;
            let f = layout::frontend(&nl, &p)?;
            if std::env::var_os("REBANK_DEBUG").is_some() {
                eprintln!("{:?}\ncontacts {:?}\ncandidates {}", p, f.contacts, f.candidates.len());
            }
            let tm = Instant::now();
            let router = route::Router::new(&nl, &f);
            if std::env::var_os("REBANK_DEBUG").is_some() {
                eprintln!("router built in {:.2}s", tm.elapsed().as_secs_f64());
            }
            let Some(r) = router.solve(Z3::new, Duration::from_secs(20)) else {
                eprintln!("rebank: {}: placement {} at {} sites does not route", a.cell, attempt + 1, sites);
                continue;
            };
            let cell = layout::assemble(&nl, &f, &r);
            let mut errs = check::geometry(&cell);
            errs.extend(check::connectivity(&nl, &cell));
            if !errs.is_empty() {
                return Err(format!("internal: {} failed the Rust re-check:\n  {}", a.cell, errs.join("\n  ")));
            }
            let secs = t0.elapsed().as_secs_f64();
            gds::write(&cell, &a.build.join("gds").join(format!("{}.gds", a.cell)))?;
            mag::write(&nl, &cell, &a.build.join("mag").join(format!("{}.mag", a.cell)))?;
            lef::write(&nl, &cell, &a.lef.join(format!("{}.lef", a.cell)))?;
            let stats = format!(
                "cell={}\nsites={}\nwidth_um={}\narea_um2={:.4}\ntransistors={}\ngate_breaks={}\nspan_cost={}\nsolver_s={:.2}\n",
                a.cell,
                cell.sites,
                geom::um(cell.width),
                (cell.width * rules::template::HEIGHT) as f64 / 1e6,
                nl.devices.len(),
                p.gate_breaks,
                p.span_cost,
                secs
            );
            io::write_atomic(&a.build.join("stats").join(format!("{}.txt", a.cell)), stats.as_bytes())?;
            eprintln!("rebank: {}: {} sites, {} transistors, {:.1} s", a.cell, cell.sites, nl.devices.len(), secs);
            return Ok(());
        }
    }
    Err(format!("{}: {} cannot be placed and routed in the 2.72 um row within {} sites", cdl.display(), a.cell, upper))
}

fn main() {
    let r = parse_args().and_then(|a| build(&a));
    if let Err(e) = r {
        eprintln!("rebank: error: {e}");
        std::process::exit(1);
    }
}
