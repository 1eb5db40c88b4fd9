use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Deserialize;
use serde_json::value::RawValue;

use crate::bounds;
use crate::error::{Error, Result};

pub const KIT: &str = "ihp-sg13g2";

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct GdsLayer {
    pub layer: i16,
    pub datatype: i16,
}

/// The rules the crate reads, each a positive length in um.
const LENGTH_RULES: &[&str] = &[
    "grid", "Act_a", "Act_b", "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "Gat_a", "Gat_b", "Gat_c", "Gat_d",
    "M1_b", "M1_c1", "M1_e", "Mn_b", "Mn_e", "V1_a", "V1_b", "V1_b1", "V1_c1", "pSD_c", "pSD_c1", "pSD_d", "pSD_i",
    "NW_b", "NW_c", "NW_d", "NW_e", "NW_f",
];
/// Metal enclosures on the sides without endcap, which the kit may set to zero.
const ENCLOSURE_RULES: &[&str] = &["M1_c", "Mn_c", "V1_c"];
/// Minimum areas in um2.
const AREA_RULES: &[&str] = &["M1_d", "Mn_d"];
const DRAWN_LAYERS: &[&str] = &[
    "Activ", "GatPoly", "Cont", "Metal1", "Metal2", "Metal3", "Metal4", "Via1", "Via2", "Via3", "HeatTrans", "TEXT", "pSD",
    "NWell", "Substrate",
];
/// Layers that carry ports, with their pin and text purposes.
const ROUTING_LAYERS: &[&str] = &["Metal1", "Metal2", "Metal3", "Metal4"];

#[derive(Debug, Clone)]
pub struct Tech {
    /// lengths in nm, areas in nm2
    rules: BTreeMap<String, i64>,
    layers: BTreeMap<String, GdsLayer>,
    routing: BTreeMap<String, GdsLayer>,
    pub grid: i64,
}

pub struct KitFiles {
    pub rules: PathBuf,
    pub layers: PathBuf,
    pub map: PathBuf,
}

impl KitFiles {
    pub fn under(pdk_root: &Path, kit: &str) -> Result<KitFiles> {
        if kit != KIT {
            return Err(Error::UnknownKit(kit.to_string()));
        }
        let tech = pdk_root.join(kit).join("libs.tech/klayout/tech");
        Ok(KitFiles {
            rules: tech.join("drc/rule_decks/sg13g2_tech_default.json"),
            layers: tech.join("sg13g2.lyp"),
            map: tech.join("sg13g2.map"),
        })
    }
}

fn read(path: &Path) -> Result<String> {
    if !path.exists() {
        return Err(Error::MissingFile(path.to_path_buf()));
    }
    std::fs::read_to_string(path).map_err(|e| Error::Read(path.to_path_buf(), e.to_string()))
}

impl Tech {
    pub fn from_env(kit: &str) -> Result<Tech> {
        let root = std::env::var_os("PDK_ROOT")
            .ok_or_else(|| Error::Invalid("PDK_ROOT is not set".to_string()))?;
        // An empty PDK_ROOT would join to a path relative to the working folder.
        if root.is_empty() {
            return Err(Error::Invalid("PDK_ROOT is set but empty".to_string()));
        }
        Tech::load(&KitFiles::under(Path::new(&root), kit)?)
    }

    /// Reads the kit's files and checks every rule and layer that the crate uses, so that a fault
    /// of the kit stops the build before any cell is drawn.
    pub fn load(files: &KitFiles) -> Result<Tech> {
        let table = parse_rules(&files.rules, &read(&files.rules)?)?;
        let layers = parse_layer_properties(&files.layers, &read(&files.layers)?)?;
        let routing = parse_map(&files.map, &read(&files.map)?)?;
        let mut rules = BTreeMap::new();
        for (names, scale, zero) in [(LENGTH_RULES, 1e3, false), (ENCLOSURE_RULES, 1e3, true), (AREA_RULES, 1e6, false)] {
            for name in names {
                rules.insert(name.to_string(), rule_value(&table, name, scale, zero)?);
            }
        }
        let grid = rules["grid"];
        let tech = Tech { rules, layers, routing, grid };
        for name in DRAWN_LAYERS {
            tech.layer(name, "drawing")?;
        }
        tech.layer("prBoundary", "boundary")?;
        for name in ROUTING_LAYERS {
            tech.routing_layer(name)?;
            tech.layer(name, "pin")?;
            tech.layer(name, "text")?;
        }
        for (name, value) in &tech.rules {
            if LENGTH_RULES.contains(&name.as_str()) && value % grid != 0 {
                let value = table[name].get().trim().to_string();
                return Err(Error::BadRule { name: name.clone(), value, why: "is off the kit's own grid".to_string() });
            }
        }
        Ok(tech)
    }

    /// A length rule in nm.
    pub fn rule(&self, name: &str) -> Result<i64> {
        if AREA_RULES.contains(&name) {
            return Err(Error::Invalid(format!("rule {name} is an area")));
        }
        self.rules.get(name).copied().ok_or_else(|| Error::Invalid(format!("rule {name} is not among the rules gaugecells reads")))
    }

    /// An area rule in nm2.
    pub fn area_rule(&self, name: &str) -> Result<i64> {
        if !AREA_RULES.contains(&name) {
            return Err(Error::Invalid(format!("rule {name} is not an area")));
        }
        self.rules.get(name).copied().ok_or_else(|| Error::Invalid(format!("rule {name} is not among the rules gaugecells reads")))
    }

    pub fn layer(&self, name: &str, purpose: &str) -> Result<GdsLayer> {
        let key = format!("{name}.{purpose}");
        self.layers.get(&key).copied().ok_or(Error::MissingLayer(key))
    }

    /// A routing layer must be in the map as a net layer and agree with the layer properties.
    pub fn routing_layer(&self, name: &str) -> Result<GdsLayer> {
        let mapped = *self.routing.get(name).ok_or_else(|| Error::NotRoutingLayer(name.to_string()))?;
        let drawn = self.layer(name, "drawing")?;
        if mapped != drawn {
            return Err(Error::Invalid(format!(
                "layer {name} is {}/{} in the map but {}/{} in the layer properties",
                mapped.layer, mapped.datatype, drawn.layer, drawn.datatype
            )));
        }
        Ok(drawn)
    }

    pub fn check_grid(&self, what: &str, nm: i64) -> Result<i64> {
        if nm % self.grid != 0 {
            return Err(Error::OffGrid { what: what.to_string(), value_um: nm as f64 / 1000.0, grid: self.grid });
        }
        Ok(nm)
    }

    /// Micrometres from a description, to nm on the kit's grid. A refusal quotes the value as given.
    pub fn length(&self, what: &str, um: f64) -> Result<i64> {
        crate::bounds::number(what, um)?;
        let nm = (um * 1000.0).round();
        if (nm - um * 1000.0).abs() > 1e-6 || nm as i64 % self.grid != 0 {
            return Err(Error::OffGrid { what: what.to_string(), value_um: um, grid: self.grid });
        }
        Ok(nm as i64)
    }

    pub fn snap_up(&self, nm: i64) -> i64 {
        (nm + self.grid - 1).div_euclid(self.grid) * self.grid
    }

    pub fn snap_down(&self, nm: i64) -> i64 {
        nm.div_euclid(self.grid) * self.grid
    }
}

type RuleTable = BTreeMap<String, Box<RawValue>>;

/// A rule of the table in whole nm (`scale` 1e3) or nm2 (1e6), positive, or not negative where
/// `zero` allows it. A refusal quotes the value as the file writes it.
fn rule_value(table: &RuleTable, name: &str, scale: f64, zero: bool) -> Result<i64> {
    let text = table.get(name).ok_or_else(|| Error::MissingRule(name.to_string()))?.get().trim();
    let bad = |why: String| Error::BadRule { name: name.to_string(), value: text.to_string(), why };
    // A number past the range of f64 parses as infinite, which the bound below refuses.
    let um: f64 = text.parse().map_err(|_| bad("is not a number".to_string()))?;
    if um < 0.0 || (um == 0.0 && !zero) {
        return Err(bad(if zero { "is negative" } else { "is not a positive number" }.to_string()));
    }
    let area = scale > 1e3;
    let (largest, unit, kind) = if area {
        (bounds::MAX_RULE_UM * bounds::MAX_RULE_UM, "um2", "an area")
    } else {
        (bounds::MAX_RULE_UM, "um", "a length")
    };
    if um > largest {
        return Err(bad(format!("is above {largest} {unit}, too large for {kind} of the kit")));
    }
    let scaled = (um * scale).round();
    if (scaled - um * scale).abs() > 1e-3 {
        return Err(bad(if area { "is not a whole number of nm2" } else { "is not a whole number of nm" }.to_string()));
    }
    Ok(scaled as i64)
}

fn parse_rules(path: &Path, text: &str) -> Result<RuleTable> {
    #[derive(Deserialize)]
    struct RuleFile {
        drc_rules: Option<RuleTable>,
    }
    let file: RuleFile = serde_json::from_str(text).map_err(|e| Error::Parse(path.to_path_buf(), e.to_string()))?;
    file.drc_rules.ok_or_else(|| Error::Parse(path.to_path_buf(), "no drc_rules table".to_string()))
}

fn tag<'a>(block: &'a str, name: &str) -> Option<&'a str> {
    let open = format!("<{name}>");
    let close = format!("</{name}>");
    let start = block.find(&open)? + open.len();
    let end = start + block[start..].find(&close)?;
    Some(block[start..end].trim())
}

/// Line of a byte offset, from 1.
fn line_at(text: &str, offset: usize) -> usize {
    text[..offset].matches('\n').count() + 1
}

/// Refuses an XML text whose elements do not nest and close under one root, or that has text
/// outside the root. A file cut short ends inside a tag or with an element open.
fn check_whole_xml(text: &str) -> std::result::Result<(), String> {
    let text = text.strip_prefix('\u{feff}').unwrap_or(text);
    if text.trim().is_empty() {
        return Err("the file is empty".to_string());
    }
    let mut open: Vec<(&str, usize)> = Vec::new();
    let mut root_closed = false;
    let mut at = 0;
    let (mut line, mut counted) = (1, 0);
    loop {
        let start = at + text[at..].find('<').unwrap_or(text.len() - at);
        if open.is_empty() && !text[at..start].trim().is_empty() {
            let line = line_at(text, at + text[at..].find(|c: char| !c.is_whitespace()).unwrap_or(0));
            return Err(format!("line {line} has text outside the root element, so the file is not whole XML"));
        }
        if start == text.len() {
            break;
        }
        line += text[counted..start].matches('\n').count();
        counted = start;
        let rest = &text[start..];
        let (what, end) = if rest.starts_with("<!--") {
            ("a comment", rest.find("-->").map(|k| k + 3))
        } else if rest.starts_with("<![CDATA[") {
            ("a CDATA section", rest.find("]]>").map(|k| k + 3))
        } else if rest.starts_with("<?") {
            ("a declaration", rest.find("?>").map(|k| k + 2))
        } else {
            // a '>' inside a quoted attribute value does not end the tag
            let mut quote = None;
            let end = rest.char_indices().skip(1).find_map(|(k, c)| match (quote, c) {
                (None, '"' | '\'') => {
                    quote = Some(c);
                    None
                }
                (Some(q), _) if c == q => {
                    quote = None;
                    None
                }
                (None, '>') => Some(k + 1),
                _ => None,
            });
            ("a tag", end)
        };
        let Some(end) = end else {
            return Err(format!("the file ends inside {what} on line {line}, so it is cut"));
        };
        let tag = &rest[..end];
        at = start + end;
        if tag.starts_with("<!") || tag.starts_with("<?") {
            continue;
        }
        let closing = tag.starts_with("</");
        let body = tag.trim_start_matches("</").trim_start_matches('<').trim_end_matches('>');
        let name = body.split(|c: char| c.is_whitespace() || c == '/').next().unwrap_or("");
        if name.is_empty() {
            return Err(format!("line {line} has a tag without a name, so the file is not whole XML"));
        }
        if closing {
            match open.pop() {
                Some((inner, _)) if inner == name => root_closed = open.is_empty(),
                Some((inner, opened)) => {
                    return Err(format!("line {line} closes </{name}> inside <{inner}> of line {opened}, so the file is not whole XML"))
                }
                None => return Err(format!("line {line} closes </{name}>, which is not open, so the file is not whole XML")),
            }
        } else if root_closed && open.is_empty() {
            return Err(format!("line {line} opens <{name}> after the root element has closed, so the file is not whole XML"));
        } else if tag.ends_with("/>") {
            root_closed = open.is_empty();
        } else {
            open.push((name, line));
        }
    }
    if let Some((inner, opened)) = open.last() {
        return Err(format!("the file ends inside <{inner}> of line {opened}, so it is cut"));
    }
    if !root_closed {
        return Err("the file has no root element".to_string());
    }
    Ok(())
}

fn parse_layer_properties(path: &Path, text: &str) -> Result<BTreeMap<String, GdsLayer>> {
    check_whole_xml(text).map_err(|why| Error::Parse(path.to_path_buf(), why))?;
    if !text.contains("<layer-properties>") {
        return Err(Error::Parse(path.to_path_buf(), "no <layer-properties> element".to_string()));
    }
    let mut layers = BTreeMap::new();
    for block in text.split("<properties>").skip(1) {
        let block = block.split("</properties>").next().unwrap_or("");
        let (Some(name), Some(source)) = (tag(block, "name"), tag(block, "source")) else {
            continue;
        };
        let source = source.split('@').next().unwrap_or(source);
        let Some((layer, datatype)) = source.split_once('/') else {
            return Err(Error::Parse(path.to_path_buf(), format!("layer {name} has source '{source}'")));
        };
        let parsed = (layer.trim().parse::<i16>(), datatype.trim().parse::<i16>());
        let (Ok(layer), Ok(datatype)) = parsed else {
            return Err(Error::Parse(path.to_path_buf(), format!("layer {name} has source '{source}'")));
        };
        layers.insert(name.to_string(), GdsLayer { layer, datatype });
    }
    if layers.is_empty() {
        return Err(Error::Parse(path.to_path_buf(), "no layers".to_string()));
    }
    Ok(layers)
}

fn parse_map(path: &Path, text: &str) -> Result<BTreeMap<String, GdsLayer>> {
    let mut routing = BTreeMap::new();
    for (index, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() != 4 {
            return Err(Error::Parse(path.to_path_buf(), format!("line {} has {} fields", index + 1, fields.len())));
        }
        let (Ok(layer), Ok(datatype)) = (fields[2].parse::<i16>(), fields[3].parse::<i16>()) else {
            return Err(Error::Parse(path.to_path_buf(), format!("line {}: '{line}'", index + 1)));
        };
        if fields[1].split(',').any(|kind| kind == "NET") {
            routing.insert(fields[0].to_string(), GdsLayer { layer, datatype });
        }
    }
    if routing.is_empty() {
        return Err(Error::Parse(path.to_path_buf(), "no routing layers".to_string()));
    }
    Ok(routing)
}
