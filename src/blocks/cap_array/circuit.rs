// =============================================================================
// cap_array/circuit.rs    netlist of the cap array
// =============================================================================

use super::{CapArray, GROUND};
use crate::circuit::{microns, Instance, Subckt};

impl CapArray {
    pub fn circuit(&self) -> Subckt {
        let mut ports: Vec<String> = self.spec.members.iter().map(|member| member.name.clone()).collect();
        ports.push(GROUND.to_string());

        let instances = self
            .units
            .iter()
            .map(|unit| Instance {
                name: unit.name.clone(),
                nets: vec![unit.net.clone(), GROUND.to_string()],
                model: self.spec.device.clone(),
                params: vec![
                    ("w".to_string(), microns(self.spec.unit_width_nm)),
                    ("l".to_string(), microns(self.spec.unit_height_nm)),
                ],
            })
            .collect();

        Subckt { name: self.spec.cell.clone(), ports, instances }
    }
}
