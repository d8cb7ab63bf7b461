// ============================================================================
// targets.rs             The cells that each bench can run on
// ============================================================================

use crate::bench::weights;
use crate::bench::Target;
use crate::primitives::array::{self, UnitArray};
use crate::primitives::cascode::{self, CascodeMirror};
use crate::primitives::mirror::{self, Mirror};
use crate::primitives::{ring, sizes};

impl From<&Mirror> for Target {
    fn from(mirror: &Mirror) -> Self {
        Target {
            name: mirror.name.clone(),
            polarity: mirror.device.polarity(),
            ratio: mirror.ratio,
            cascode: false,
        }
    }
}

impl From<&CascodeMirror> for Target {
    fn from(cascode: &CascodeMirror) -> Self {
        Target {
            cascode: true,
            ..Target::from(&cascode.mirror)
        }
    }
}

impl From<&UnitArray> for weights::Target {
    fn from(array: &UnitArray) -> Self {
        weights::Target {
            name: array.name.clone(),
            polarity: array.device.polarity(),
            nets: array.nets.clone(),
        }
    }
}

/// The ratio bench's view of a mirror, cascode mirror or ringed mirror of the project, by name
pub fn ratio_target(name: &str) -> Option<Target> {
    mirror::cells()
        .iter()
        .chain(sizes::mirrors().iter())
        .find(|m| m.name == name)
        .map(Into::into)
        .or_else(|| {
            cascode::cells()
                .iter()
                .chain(sizes::cascodes().iter())
                .find(|c| c.name() == name)
                .map(Into::into)
        })
        .or_else(|| ringed_target(name))
}

/// A ringed mirror has the ports of the mirror inside it, so its bench is the mirror's under the
/// ring's name. The ring is looked up among those built, and its ports must be the mirror's in
/// the same order, because the deck connects them by position.
fn ringed_target(name: &str) -> Option<Target> {
    let inner = name.strip_suffix("_ring")?;
    let mirror = mirror::cells().into_iter().find(|m| m.name == inner)?;
    let ports = mirror.build().ok()?.ports;
    let rings = ring::cells().ok()?;
    let same = rings
        .iter()
        .any(|cell| cell.name == name && cell.ports == ports);
    same.then(|| Target {
        name: name.to_string(),
        ..Target::from(&mirror)
    })
}

/// The weight bench's view of a unit array of the project, by name
pub fn weights_target(name: &str) -> Option<weights::Target> {
    array::cells()
        .iter()
        .find(|a| a.name == name)
        .map(Into::into)
}
