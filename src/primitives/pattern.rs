// ============================================================================
// pattern.rs             Finger order and shared diffusion
// ============================================================================

use crate::error::{Error, Result};

/// What one diffusion region of a row connects to
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum RegionKind {
    Source,
    Drain(usize),
}

/// Fingers left to right, each the index of its net, and the regions beside them
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pattern {
    pub fingers: Vec<usize>,
    pub regions: Vec<RegionKind>,
}

impl Pattern {
    /// Centroid of each net's fingers less the row's centre, in finger pitches
    pub fn centroid_offsets(&self, nets: usize) -> Vec<f64> {
        let centre = (self.fingers.len() as f64 - 1.0) / 2.0;
        (0..nets)
            .map(|net| {
                let positions: Vec<f64> = self
                    .fingers
                    .iter()
                    .enumerate()
                    .filter(|(_, n)| **n == net)
                    .map(|(k, _)| k as f64)
                    .collect();
                positions.iter().sum::<f64>() / positions.len() as f64 - centre
            })
            .collect()
    }

    /// Centroid error first, then the smallest net's distance from the centre, then runs of one net
    fn score(&self, nets: usize) -> (i64, i64, i64) {
        let spread: f64 = self.centroid_offsets(nets).iter().map(|o| o.abs()).sum();
        let centre = (self.fingers.len() as f64 - 1.0) / 2.0;
        let smallest = (0..nets)
            .min_by_key(|n| self.fingers.iter().filter(|f| *f == n).count())
            .unwrap_or(0);
        let distance: f64 = self
            .fingers
            .iter()
            .enumerate()
            .filter(|(_, n)| **n == smallest)
            .map(|(k, _)| (k as f64 - centre).abs())
            .sum();
        let runs = self.fingers.windows(2).filter(|w| w[0] == w[1]).count() as i64;
        (
            (spread * 1000.0).round() as i64,
            (distance * 1000.0).round() as i64,
            runs,
        )
    }
}

/// Orders fingers so that every drain region is shared by two fingers of one net,
/// or lies at an end of the row, and the nets' centroids lie as near the centre as that allows.
/// Sources are common to all nets.
pub fn interdigitate(counts: &[usize]) -> Result<Pattern> {
    if counts.is_empty() || counts.iter().any(|c| *c == 0) {
        return Err(Error::parameter(
            "ratio",
            "every net needs at least one finger",
        ));
    }
    let nets = counts.len();
    let mut best: Option<Pattern> = None;
    let ends: Vec<Option<usize>> = std::iter::once(None).chain((0..nets).map(Some)).collect();
    for left in &ends {
        for right in &ends {
            let mut rest: Vec<i64> = counts.iter().map(|c| *c as i64).collect();
            for end in [left, right].into_iter().flatten() {
                rest[*end] -= 1;
            }
            if rest.iter().any(|r| *r < 0 || r % 2 != 0) {
                continue;
            }
            let pairs: Vec<usize> = rest.iter().map(|r| (*r / 2) as usize).collect();
            for order in pair_orders(&pairs) {
                let pattern = expand(*left, &order, *right);
                let better = match &best {
                    None => true,
                    Some(b) => pattern.score(nets) < b.score(nets),
                };
                if better {
                    best = Some(pattern);
                }
            }
        }
    }
    best.ok_or_else(|| Error::parameter("ratio", "no finger order shares the diffusion"))
}

fn expand(left: Option<usize>, pairs: &[usize], right: Option<usize>) -> Pattern {
    let mut fingers = Vec::new();
    let mut regions = Vec::new();
    match left {
        Some(net) => {
            fingers.push(net);
            regions.push(RegionKind::Drain(net));
            regions.push(RegionKind::Source);
        }
        None => regions.push(RegionKind::Source),
    }
    for net in pairs {
        fingers.push(*net);
        fingers.push(*net);
        regions.push(RegionKind::Drain(*net));
        regions.push(RegionKind::Source);
    }
    if let Some(net) = right {
        fingers.push(net);
        regions.push(RegionKind::Drain(net));
    }
    Pattern { fingers, regions }
}

/// Every distinct order of the pairs for small rows, an even spread for large ones
fn pair_orders(pairs: &[usize]) -> Vec<Vec<usize>> {
    let total: usize = pairs.iter().sum();
    if total <= 10 {
        let mut orders = Vec::new();
        let mut left = pairs.to_vec();
        let mut current = Vec::new();
        permute(&mut left, &mut current, total, &mut orders);
        return orders;
    }
    vec![spread(pairs)]
}

fn permute(
    left: &mut Vec<usize>,
    current: &mut Vec<usize>,
    total: usize,
    out: &mut Vec<Vec<usize>>,
) {
    if current.len() == total {
        out.push(current.clone());
        return;
    }
    for net in 0..left.len() {
        if left[net] > 0 {
            left[net] -= 1;
            current.push(net);
            permute(left, current, total, out);
            current.pop();
            left[net] += 1;
        }
    }
}

/// Places each net's pairs at evenly spread slots, the fewest first
fn spread(pairs: &[usize]) -> Vec<usize> {
    let total: usize = pairs.iter().sum();
    let mut slots: Vec<Option<usize>> = vec![None; total];
    let mut order: Vec<usize> = (0..pairs.len()).collect();
    order.sort_by_key(|n| pairs[*n]);
    for net in order {
        let free: Vec<usize> = (0..total).filter(|k| slots[*k].is_none()).collect();
        let count = pairs[net];
        for k in 0..count {
            let index = ((2 * k + 1) * free.len()) / (2 * count);
            slots[free[index.min(free.len() - 1)]] = Some(net);
        }
    }
    slots.into_iter().map(|s| s.unwrap_or(0)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn drains_are_shared(pattern: &Pattern) -> bool {
        let last = pattern.regions.len() - 1;
        pattern
            .regions
            .iter()
            .enumerate()
            .all(|(k, region)| match region {
                RegionKind::Source => true,
                RegionKind::Drain(net) => {
                    let left = if k > 0 {
                        Some(pattern.fingers[k - 1])
                    } else {
                        None
                    };
                    let right = if k < last {
                        Some(pattern.fingers[k])
                    } else {
                        None
                    };
                    [left, right].into_iter().flatten().all(|n| n == *net)
                }
            })
    }

    #[test]
    fn one_to_three_with_two_fingers_is_common_centroid() {
        let pattern = interdigitate(&[2, 6]).unwrap();
        assert_eq!(pattern.fingers, vec![1, 1, 1, 0, 0, 1, 1, 1]);
        assert!(pattern.centroid_offsets(2).iter().all(|o| o.abs() < 1e-9));
        assert!(drains_are_shared(&pattern));
    }

    #[test]
    fn odd_counts_put_singles_at_the_ends() {
        let pattern = interdigitate(&[1, 3]).unwrap();
        assert_eq!(pattern.fingers.len(), 4);
        assert!(drains_are_shared(&pattern));
        assert_eq!(pattern.regions.len(), 5);
    }

    #[test]
    fn large_rows_keep_counts() {
        let pattern = interdigitate(&[4, 32]).unwrap();
        assert_eq!(pattern.fingers.iter().filter(|n| **n == 0).count(), 4);
        assert_eq!(pattern.fingers.iter().filter(|n| **n == 1).count(), 32);
        assert!(drains_are_shared(&pattern));
        assert!(pattern.centroid_offsets(2)[0].abs() < 1.0);
    }

    #[test]
    fn zero_count_is_refused() {
        assert!(interdigitate(&[0, 3]).is_err());
        assert!(interdigitate(&[]).is_err());
    }
}
