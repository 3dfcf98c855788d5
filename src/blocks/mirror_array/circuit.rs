// =============================================================================
// mirror_array/circuit.rs    netlist of the mirror array
// =============================================================================

use super::{MirrorArray, GATE};
use crate::circuit::{microns, Instance, Subckt};

impl MirrorArray {
    pub fn circuit(&self) -> Subckt {
        let rail = self.rail().to_string();
        let size = self.spec.size;
        let params = vec![
            ("w".to_string(), microns(size.w)),
            ("l".to_string(), microns(size.l)),
            ("ng".to_string(), size.ng.to_string()),
        ];

        // Drain, gate, source and body, as the kit's devices take them
        let instances = self
            .units
            .iter()
            .map(|unit| {
                let nets = match unit.member {
                    Some(member) => vec![
                        self.spec.members[member].name.clone(),
                        GATE.to_string(),
                        rail.clone(),
                        rail.clone(),
                    ],
                    None => vec![rail.clone(); 4],
                };
                Instance { name: unit.name.clone(), nets, model: self.spec.device.clone(), params: params.clone() }
            })
            .collect();

        Subckt { name: self.spec.cell.clone(), ports: self.ports(), instances }
    }
}
