// =============================================================================
// circuit.rs    subcircuits, instances and the SPICE writer
// =============================================================================

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub nets: Vec<String>,
    pub model: String,
    pub params: Vec<(String, String)>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
}

impl Subckt {
    /// SPICE text; the first line names the command that wrote it.
    pub fn to_spice(&self, command: &str) -> String {
        let mut text = format!("* written by {command}\n");
        text += &format!(".subckt {} {}\n", self.name, self.ports.join(" "));
        for instance in &self.instances {
            let mut line = format!("{} {} {}", instance.name, instance.nets.join(" "), instance.model);
            for (key, value) in &instance.params {
                line += &format!(" {key}={value}");
            }
            text += &line;
            text.push('\n');
        }
        text += &format!(".ends {}\n", self.name);
        text
    }
}

/// Writes a length in nm as a SPICE value in micrometres ("12u", "1.5u").
pub fn microns(nm: i64) -> String {
    let whole = nm / 1000;
    let fraction = (nm % 1000).abs();
    if fraction == 0 {
        format!("{whole}u")
    } else {
        let digits = format!("{fraction:03}");
        format!("{whole}.{}u", digits.trim_end_matches('0'))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn microns_are_exact() {
        assert_eq!(microns(12_000), "12u");
        assert_eq!(microns(1_500), "1.5u");
        assert_eq!(microns(605), "0.605u");
    }

    #[test]
    fn spice_has_header_and_ends() {
        let subckt = Subckt {
            name: "pair".into(),
            ports: vec!["a".into(), "b".into()],
            instances: vec![Instance {
                name: "XC1".into(),
                nets: vec!["a".into(), "b".into()],
                model: "cap_cmim".into(),
                params: vec![("w".into(), "12u".into())],
            }],
        };
        let text = subckt.to_spice("pllgen netlist x.toml");
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], "* written by pllgen netlist x.toml");
        assert_eq!(lines[1], ".subckt pair a b");
        assert_eq!(lines[2], "XC1 a b cap_cmim w=12u");
        assert_eq!(lines[3], ".ends pair");
    }
}
