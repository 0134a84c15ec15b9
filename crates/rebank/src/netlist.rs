//! The netlist model: a hand-written CDL subcircuit plus the cell's spec file.
//!
//! Every error names the file and line, so a user can fix the input at once.

use std::collections::BTreeMap;
use std::path::Path;

use crate::rules;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Kind {
    Nfet,
    Pfet,
}

impl Kind {
    pub fn model(self) -> &'static str {
        match self {
            Kind::Nfet => "sky130_fd_pr__nfet_01v8",
            Kind::Pfet => "sky130_fd_pr__pfet_01v8_hvt",
        }
    }
    pub fn body(self) -> &'static str {
        match self {
            Kind::Nfet => "VNB",
            Kind::Pfet => "VPB",
        }
    }
    pub fn rail(self) -> &'static str {
        match self {
            Kind::Nfet => "VGND",
            Kind::Pfet => "VPWR",
        }
    }
}

#[derive(Debug, Clone)]
pub struct Device {
    pub name: String,
    pub kind: Kind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub w: i64,
    pub l: i64,
    /// Line of the CDL the device is on, for messages.
    pub line: usize,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

/// The cell's spec: pin directions and parameters the CDL may refer to as `{name}`.
#[derive(Debug, Clone, Default)]
pub struct Spec {
    pub pins: BTreeMap<String, Direction>,
    pub params: BTreeMap<String, String>,
    /// Where each pin was given (spec file, line), for messages.
    pub pin_lines: BTreeMap<String, usize>,
    /// The `inputs` and the `outputs` as listed: the cell's port order is inputs, SUPPLIES, outputs.
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub path: std::path::PathBuf,
}

#[derive(Debug, Clone)]
pub struct Netlist {
    pub cell: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub spec: Spec,
    /// Placement group of each device (spec `place_groups`): groups sit left to right in both
    /// rows, as the stages of a cell made of two known circuits.  All 0 without the key.
    pub group: Vec<usize>,
}

pub const SUPPLIES: [&str; 4] = ["VGND", "VNB", "VPB", "VPWR"];

impl Netlist {
    /// Signal pins in port order (supplies left out).
    pub fn signal_pins(&self) -> Vec<String> {
        self.ports.iter().filter(|p| !SUPPLIES.contains(&p.as_str())).cloned().collect()
    }
    /// Every net, sorted.
    pub fn nets(&self) -> Vec<String> {
        let mut v: Vec<String> = self
            .devices
            .iter()
            .flat_map(|d| [d.drain.clone(), d.gate.clone(), d.source.clone()])
            .chain(self.ports.iter().cloned())
            .filter(|n| n != "VNB" && n != "VPB")
            .collect();
        v.sort();
        v.dedup();
        v
    }
}

fn err(path: &Path, line: usize, msg: impl std::fmt::Display) -> String {
    format!("{}:{}: {}", path.display(), line, msg)
}

/// Parse a length given in um ("0.65", "1", "650n", "0.65u") into nm on the 5 nm grid.
fn parse_um(v: &str) -> Result<i64, String> {
    let (num, scale) = if let Some(s) = v.strip_suffix('u') {
        (s, 1000.0)
    } else if let Some(s) = v.strip_suffix('n') {
        (s, 1.0)
    } else {
        (v, 1000.0)
    };
    let f: f64 = num.parse().map_err(|_| format!("'{v}' is not a length in um"))?;
    let nm = (f * scale).round() as i64;
    if ((f * scale) - nm as f64).abs() > 1e-6 || nm % 5 != 0 {
        return Err(format!("'{v}' is not on the 5 nm manufacturing grid"));
    }
    if nm <= 0 {
        return Err(format!("'{v}' must be positive"));
    }
    Ok(nm)
}

/// Read `<dir>/<cell>.spec`: `key = value` lines, `#` comments.
/// Keys: `inputs`, `outputs` (space-separated pins); anything else is a parameter.
pub fn read_spec(path: &Path) -> Result<Spec, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
    let mut spec = Spec { path: path.to_path_buf(), ..Spec::default() };
    for (i, raw) in text.lines().enumerate() {
        let line = raw.split('#').next().unwrap().trim();
        if line.is_empty() {
            continue;
        }
        let Some((k, v)) = line.split_once('=') else {
            return Err(err(path, i + 1, format!("expected 'key = value', found '{line}'")));
        };
        let (k, v) = (k.trim(), v.trim());
        match k {
            "inputs" | "outputs" => {
                let dir = if k == "inputs" { Direction::Input } else { Direction::Output };
                for p in v.split_whitespace() {
                    if spec.pins.insert(p.to_string(), dir).is_some() {
                        return Err(err(path, i + 1, format!("pin '{p}' is listed twice")));
                    }
                    spec.pin_lines.insert(p.to_string(), i + 1);
                    if k == "inputs" { &mut spec.inputs } else { &mut spec.outputs }.push(p.to_string());
                }
            }
            _ if k.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') && !k.is_empty() => {
                spec.params.insert(k.to_string(), v.to_string());
            }
            _ => return Err(err(path, i + 1, format!("bad key '{k}'"))),
        }
    }
    Ok(spec)
}

/// Read the hand-written CDL `path` holding `.subckt <cell>`, with parameters from `spec`.
pub fn read_cdl(path: &Path, cell: &str, spec: Spec) -> Result<Netlist, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
    // Join '+' continuation lines, remembering where each logical line started.
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (i, raw) in text.lines().enumerate() {
        let t = raw.trim();
        if t.is_empty() || t.starts_with('*') || t.starts_with('$') {
            continue;
        }
        if let Some(rest) = t.strip_prefix('+') {
            match lines.last_mut() {
                Some(l) => {
                    l.1.push(' ');
                    l.1.push_str(rest.trim());
                }
                None => return Err(err(path, i + 1, "continuation line with nothing to continue")),
            }
        } else {
            lines.push((i + 1, t.to_string()));
        }
    }
    let mut ports: Option<Vec<String>> = None;
    let mut subckt_line = 1;
    let mut devices: Vec<Device> = Vec::new();
    let mut inside = false;
    let mut ended = false;
    for (ln, line) in &lines {
        let ln = *ln;
        let toks: Vec<&str> = line.split_whitespace().collect();
        let head = toks[0].to_ascii_lowercase();
        match head.as_str() {
            ".subckt" => {
                if toks.len() < 2 {
                    return Err(err(path, ln, ".subckt without a name"));
                }
                if toks[1] == cell {
                    if ports.is_some() {
                        return Err(err(path, ln, format!("second .subckt {cell}")));
                    }
                    ports = Some(toks[2..].iter().map(|s| s.to_string()).collect());
                    subckt_line = ln;
                    inside = true;
                } else {
                    return Err(err(path, ln, format!(".subckt '{}' where '{cell}' was expected", toks[1])));
                }
            }
            ".ends" => {
                if !inside {
                    return Err(err(path, ln, ".ends without .subckt"));
                }
                inside = false;
                ended = true;
            }
            ".end" => {}
            _ if head.starts_with('.') => return Err(err(path, ln, format!("unsupported statement '{}'", toks[0]))),
            _ if head.starts_with('x') || head.starts_with('m') => {
                if !inside {
                    return Err(err(path, ln, "device outside .subckt"));
                }
                devices.push(parse_device(path, ln, &toks, &spec)?);
            }
            _ => return Err(err(path, ln, format!("unknown element '{}' (only X/M MOSFETs are allowed)", toks[0]))),
        }
    }
    let Some(ports) = ports else { return Err(err(path, 1, format!("no .subckt {cell}"))) };
    if inside || !ended {
        return Err(err(path, lines.last().map(|l| l.0).unwrap_or(1), format!(".subckt {cell} has no .ends")));
    }
    if devices.is_empty() {
        return Err(err(path, 1, format!(".subckt {cell} has no devices")));
    }
    for s in SUPPLIES {
        if !ports.iter().any(|p| p == s) {
            return Err(err(path, subckt_line, format!(".subckt {cell} lacks the supply port {s}")));
        }
    }
    let mut seen = std::collections::BTreeSet::new();
    for p in &ports {
        if !seen.insert(p) {
            return Err(err(path, subckt_line, format!("port '{p}' listed twice")));
        }
        if !SUPPLIES.contains(&p.as_str()) && !spec.pins.contains_key(p) {
            return Err(err(path, subckt_line, format!("port '{p}' has no direction in {} (inputs/outputs)", spec.path.display())));
        }
    }
    for p in spec.pins.keys() {
        if !ports.contains(p) {
            return Err(err(&spec.path, spec.pin_lines[p], format!("pin '{p}' is not a port of .subckt {cell} in {}", path.display())));
        }
    }
    // One port order per cell, the spec's (flow/README.md): every positional view follows the CDL's .subckt line.
    let declared: Vec<String> =
        spec.inputs.iter().map(String::as_str).chain(SUPPLIES).chain(spec.outputs.iter().map(String::as_str)).map(String::from).collect();
    if ports != declared {
        return Err(err(path, subckt_line, format!(
            "port order '{}' is not the declared order '{}' (the inputs of {}, {}, its outputs)",
            ports.join(" "), declared.join(" "), spec.path.display(), SUPPLIES.join(" "))));
    }
    let group = place_groups(&spec, &devices)?;
    let nl = Netlist { cell: cell.to_string(), ports, devices, spec, group };
    check_connectivity(path, &nl)?;
    Ok(nl)
}

/// `place_groups = A B / C D ...`: device names (as in the CDL, the leading X optional), groups
/// separated by `/`, left to right; every device in exactly one group.
fn place_groups(spec: &Spec, devices: &[Device]) -> Result<Vec<usize>, String> {
    let Some(v) = spec.params.get("place_groups") else { return Ok(vec![0; devices.len()]) };
    let here = spec.path.display();
    let mut group = vec![usize::MAX; devices.len()];
    for (g, names) in v.split('/').enumerate() {
        for name in names.split_whitespace() {
            let d = devices
                .iter()
                .position(|d| d.name == name || d.name.strip_prefix('X') == Some(name))
                .ok_or_else(|| format!("{here}: place_groups names '{name}', which is not a device of the CDL"))?;
            if group[d] != usize::MAX {
                return Err(format!("{here}: place_groups names '{name}' twice"));
            }
            group[d] = g;
        }
    }
    if let Some(d) = group.iter().position(|&g| g == usize::MAX) {
        return Err(format!("{here}: place_groups leaves out device '{}'", devices[d].name));
    }
    Ok(group)
}

fn parse_device(path: &Path, ln: usize, toks: &[&str], spec: &Spec) -> Result<Device, String> {
    if toks.len() < 6 {
        return Err(err(path, ln, "a MOSFET needs: name drain gate source body model w=.. l=.."));
    }
    let model = toks[5];
    let kind = match model {
        m if m == Kind::Nfet.model() => Kind::Nfet,
        m if m == Kind::Pfet.model() => Kind::Pfet,
        _ => {
            return Err(err(
                path,
                ln,
                format!("unknown device '{model}' (the template allows sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt)"),
            ))
        }
    };
    let (mut w, mut l) = (None, None);
    for p in &toks[6..] {
        let Some((k, v)) = p.split_once('=') else {
            return Err(err(path, ln, format!("expected key=value, found '{p}'")));
        };
        let v = resolve(v, spec).map_err(|e| err(path, ln, e))?;
        let val = parse_um(&v).map_err(|e| err(path, ln, e))?;
        match k.to_ascii_lowercase().as_str() {
            "w" => w = Some(val),
            "l" => l = Some(val),
            other => return Err(err(path, ln, format!("unsupported device parameter '{other}'"))),
        }
    }
    let (Some(w), Some(l)) = (w, l) else { return Err(err(path, ln, "device needs both w= and l=")) };
    let min_w = match kind {
        Kind::Nfet => rules::NFET_MIN_W,
        Kind::Pfet => rules::PFET_HVT_MIN_W,
    };
    if w < min_w.nm {
        return Err(err(path, ln, format!("{}: W={} um is below {} um ({} {})", toks[0], crate::geom::um(w), crate::geom::um(min_w.nm), min_w.name, min_w.what)));
    }
    if l < rules::POLY_WIDTH.nm {
        return Err(err(path, ln, format!("{}: L={} um is below {} um ({})", toks[0], crate::geom::um(l), crate::geom::um(rules::POLY_WIDTH.nm), rules::POLY_WIDTH.name)));
    }
    if toks[4] != kind.body() {
        return Err(err(path, ln, format!("{}: body is '{}', the template ties {} bodies to {}", toks[0], toks[4], model, kind.body())));
    }
    Ok(Device {
        name: toks[0].to_string(),
        kind,
        drain: toks[1].to_string(),
        gate: toks[2].to_string(),
        source: toks[3].to_string(),
        w,
        l,
        line: ln,
    })
}

/// Replace a `{param}` value with the spec's parameter.
fn resolve(v: &str, spec: &Spec) -> Result<String, String> {
    if let Some(name) = v.strip_prefix('{').and_then(|s| s.strip_suffix('}')) {
        spec.params.get(name).cloned().ok_or_else(|| format!("parameter '{name}' is not set in the spec"))
    } else {
        Ok(v.to_string())
    }
}

/// Every signal net must reach something: a floating gate or a dangling node is a netlist error.
fn check_connectivity(path: &Path, nl: &Netlist) -> Result<(), String> {
    let mut uses: BTreeMap<&str, (usize, usize)> = BTreeMap::new(); // (gate uses, diffusion uses)
    for d in &nl.devices {
        uses.entry(&d.gate).or_default().0 += 1;
        uses.entry(&d.drain).or_default().1 += 1;
        uses.entry(&d.source).or_default().1 += 1;
    }
    for (net, (g, sd)) in &uses {
        let is_port = nl.ports.iter().any(|p| p == net);
        if *sd == 0 && !is_port {
            return Err(err(path, 1, format!("net '{net}' only drives gates: nothing drives it")));
        }
        if *g == 0 && *sd == 1 && !is_port {
            return Err(err(path, 1, format!("net '{net}' touches one terminal only (dangling)")));
        }
        if net == &"VNB" || net == &"VPB" {
            if *g > 0 || *sd > 0 {
                return Err(err(path, 1, format!("body net '{net}' may only be a body terminal")));
            }
        }
    }
    for p in nl.signal_pins() {
        if !uses.contains_key(p.as_str()) {
            return Err(err(path, 1, format!("port '{p}' connects to no device")));
        }
    }
    Ok(())
}
