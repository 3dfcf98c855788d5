// =============================================================================
// layout/route.rs    track assignment in a single routing channel
// =============================================================================
// Terminals enter the channel from below and from above at their own columns.
// Each net that needs one gets a single horizontal segment, and nets share a
// track where their segments keep apart.

use std::collections::{BTreeMap, BTreeSet};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Below,
    Above,
}

/// A net's terminal entering the channel at one column.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Demand {
    pub column: usize,
    pub side: Side,
    pub net: String,
}

/// The track of `lower` must lie below that of `upper`, since both enter at `column`.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Constraint {
    pub lower: String,
    pub upper: String,
    pub column: usize,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Segment {
    pub net: String,
    pub track: usize,
    pub x0: i64,
    pub x1: i64,
    pub columns: Vec<usize>,
}

#[derive(Clone, Debug, Default)]
pub struct Channel {
    pub tracks: usize,
    pub segments: Vec<Segment>,
}

impl Channel {
    pub fn segment(&self, net: &str) -> Option<&Segment> {
        self.segments.iter().find(|segment| segment.net == net)
    }
}

/// Horizontal sizes of the segments, in nm.
#[derive(Clone, Copy, Debug)]
pub struct Spacing {
    /// Column pitch
    pub pitch: i64,
    /// Reach of a segment past its outermost via centre
    pub reach: i64,
    pub least_length: i64,
    pub space: i64,
    pub grid: i64,
}

// -----------------------------------------------------------------------------
// Vertical constraints
// -----------------------------------------------------------------------------

pub fn constraints(demands: &[Demand]) -> Vec<Constraint> {
    let mut found: Vec<Constraint> = Vec::new();
    for below in demands.iter().filter(|demand| demand.side == Side::Below) {
        let above = demands.iter().filter(|demand| demand.side == Side::Above && demand.column == below.column);
        for above in above.filter(|above| above.net != below.net) {
            let constraint = Constraint { lower: below.net.clone(), upper: above.net.clone(), column: below.column };
            if !found.contains(&constraint) {
                found.push(constraint);
            }
        }
    }
    found
}

#[derive(Clone, Copy, PartialEq, Eq)]
enum Mark {
    Open,
    Done,
}

/// A chain of constraints that leads back to the net it started from, if any.
pub fn cycle(constraints: &[Constraint]) -> Option<Vec<Constraint>> {
    let mut marks: BTreeMap<&str, Mark> = BTreeMap::new();
    let mut path = Vec::new();
    for constraint in constraints {
        if !marks.contains_key(constraint.lower.as_str())
            && let Some(found) = visit(&constraint.lower, constraints, &mut marks, &mut path)
        {
            return Some(found);
        }
    }
    None
}

fn visit<'a>(
    net: &'a str,
    constraints: &'a [Constraint],
    marks: &mut BTreeMap<&'a str, Mark>,
    path: &mut Vec<usize>,
) -> Option<Vec<Constraint>> {
    marks.insert(net, Mark::Open);
    for (index, edge) in constraints.iter().enumerate().filter(|(_, edge)| edge.lower == net) {
        match marks.get(edge.upper.as_str()) {
            Some(Mark::Done) => {}
            Some(Mark::Open) => {
                path.push(index);
                let start = path.iter().position(|&at| constraints[at].lower == edge.upper).unwrap_or(0);
                return Some(path[start..].iter().map(|&at| constraints[at].clone()).collect());
            }
            None => {
                path.push(index);
                if let Some(found) = visit(&edge.upper, constraints, marks, path) {
                    return Some(found);
                }
                path.pop();
            }
        }
    }
    marks.insert(net, Mark::Done);
    None
}

// -----------------------------------------------------------------------------
// Tracks
// -----------------------------------------------------------------------------

fn segment_of(net: &str, columns: Vec<usize>, spacing: Spacing) -> Segment {
    let first = columns.first().copied().unwrap_or_default() as i64;
    let last = columns.last().copied().unwrap_or_default() as i64;
    let mut x0 = first * spacing.pitch - spacing.reach;
    let mut x1 = last * spacing.pitch + spacing.reach;
    let short = spacing.least_length - (x1 - x0);
    if short > 0 {
        let step = 2 * spacing.grid;
        let grow = (short + step - 1) / step * spacing.grid;
        x0 -= grow;
        x1 += grow;
    }
    Segment { net: net.to_string(), track: 0, x0, x1, columns }
}

/// Places the segments of the `tracked` nets on tracks from the bottom up,
/// by the left edge, each only above the nets it must clear. The second net
/// of each pair takes the track of the first where it fits there, so that
/// mirrored nets get the same stubs and neighbours. A cycle of constraints
/// is returned as the error.
pub fn assign(demands: &[Demand], tracked: &BTreeSet<String>, pairs: &[(String, String)], spacing: Spacing) -> Result<Channel, Vec<Constraint>> {
    let constraints = constraints(demands);
    if let Some(found) = cycle(&constraints) {
        return Err(found);
    }

    // One segment for each net
    let mut columns: BTreeMap<&str, Vec<usize>> = BTreeMap::new();
    for demand in demands.iter().filter(|demand| tracked.contains(&demand.net)) {
        columns.entry(demand.net.as_str()).or_default().push(demand.column);
    }
    let mut open: Vec<Segment> = columns
        .into_iter()
        .map(|(net, mut columns)| {
            columns.sort_unstable();
            columns.dedup();
            segment_of(net, columns, spacing)
        })
        .collect();
    open.sort_by(|a, b| (a.x0, &a.net).cmp(&(b.x0, &b.net)));

    // Left edge, track by track. Once the first net of a pair is placed, its
    // partner's span is kept free on that track for the rest of the pass.
    let partner: BTreeMap<&str, &str> = pairs.iter().map(|(first, second)| (first.as_str(), second.as_str())).collect();
    let span: BTreeMap<String, (i64, i64)> = open.iter().map(|segment| (segment.net.clone(), (segment.x0, segment.x1))).collect();
    let mut placed: BTreeMap<String, usize> = BTreeMap::new();
    let mut segments = Vec::new();
    let mut track = 0;
    while !open.is_empty() {
        let mut end: Option<i64> = None;
        let mut kept: Vec<(String, i64, i64)> = Vec::new();
        let mut rest = Vec::new();
        for mut segment in open {
            let below = constraints.iter().filter(|c| c.upper == segment.net && tracked.contains(&c.lower));
            let ready = below.clone().all(|c| placed.get(&c.lower).is_some_and(|&at| at < track));
            let apart = |x0: i64, x1: i64| segment.x1 + spacing.space <= x0 || x1 + spacing.space <= segment.x0;
            let clear = end.is_none_or(|end| segment.x0 >= end + spacing.space)
                && kept.iter().all(|(net, x0, x1)| *net == segment.net || apart(*x0, *x1));
            if ready && clear {
                end = Some(segment.x1);
                placed.insert(segment.net.clone(), track);
                kept.retain(|(net, _, _)| *net != segment.net);
                if let Some(&second) = partner.get(segment.net.as_str())
                    && let Some(&(x0, x1)) = span.get(second)
                    && !placed.contains_key(second)
                {
                    kept.push((second.to_string(), x0, x1));
                }
                segment.track = track;
                segments.push(segment);
            } else {
                rest.push(segment);
            }
        }
        open = rest;
        track += 1;
    }
    order_tracks(&mut segments, track, demands, &constraints);
    Ok(Channel { tracks: track, segments })
}

/// Reorders whole tracks, keeping every constraint, so that tracks whose
/// nets enter mostly from below lie low and those entering from above lie
/// high. Short stubs keep the wiring's capacitance down.
fn order_tracks(segments: &mut [Segment], tracks: usize, demands: &[Demand], constraints: &[Constraint]) {
    let track_of: BTreeMap<&str, usize> = segments.iter().map(|segment| (segment.net.as_str(), segment.track)).collect();
    let mut pull = vec![0i64; tracks];
    for demand in demands {
        if let Some(&track) = track_of.get(demand.net.as_str()) {
            pull[track] += match demand.side {
                Side::Below => 1,
                Side::Above => -1,
            };
        }
    }
    let mut below: Vec<BTreeSet<usize>> = vec![BTreeSet::new(); tracks];
    for constraint in constraints {
        if let (Some(&lower), Some(&upper)) = (track_of.get(constraint.lower.as_str()), track_of.get(constraint.upper.as_str())) {
            below[upper].insert(lower);
        }
    }

    // Lowest first: of the tracks whose every lower track is placed, the one
    // pulled hardest down
    let mut position = vec![usize::MAX; tracks];
    for next in 0..tracks {
        let ready = (0..tracks)
            .filter(|&track| position[track] == usize::MAX && below[track].iter().all(|&lower| position[lower] != usize::MAX))
            .max_by_key(|&track| (pull[track], std::cmp::Reverse(track)));
        let Some(track) = ready else { return };
        position[track] = next;
    }
    for segment in segments.iter_mut() {
        segment.track = position[segment.track];
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn demand(column: usize, side: Side, net: &str) -> Demand {
        Demand { column, side, net: net.to_string() }
    }

    fn nets(names: &[&str]) -> BTreeSet<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    const SPACING: Spacing = Spacing { pitch: 410, reach: 145, least_length: 720, space: 210, grid: 5 };

    #[test]
    fn constrained_nets_stack_and_free_nets_share() {
        let demands = [
            demand(0, Side::Below, "a"),
            demand(0, Side::Above, "b"),
            demand(3, Side::Below, "b"),
            demand(6, Side::Below, "c"),
            demand(9, Side::Below, "c"),
        ];
        let tracked = nets(&["a", "b", "c"]);
        let channel = assign(&demands, &tracked, &[], SPACING).unwrap();
        let track = |net: &str| channel.segment(net).unwrap().track;
        assert!(track("a") < track("b"));
        assert_eq!(track("c"), track("a"));
        assert_eq!(channel.tracks, 2);
    }

    #[test]
    fn a_cycle_is_named() {
        let demands = [
            demand(1, Side::Below, "a"),
            demand(1, Side::Above, "b"),
            demand(5, Side::Below, "b"),
            demand(5, Side::Above, "a"),
        ];
        let tracked = nets(&["a", "b"]);
        let found = assign(&demands, &tracked, &[], SPACING).unwrap_err();
        let columns: Vec<usize> = found.iter().map(|c| c.column).collect();
        assert_eq!(found.len(), 2);
        assert!(columns.contains(&1) && columns.contains(&5));
    }

    #[test]
    fn nets_entering_from_below_take_the_low_tracks() {
        // Two overlapping nets and no constraint: the order follows their sides
        let demands = [
            demand(0, Side::Above, "top"),
            demand(4, Side::Above, "top"),
            demand(1, Side::Below, "low"),
            demand(3, Side::Below, "low"),
        ];
        let tracked = nets(&["top", "low"]);
        let channel = assign(&demands, &tracked, &[], SPACING).unwrap();
        assert!(channel.segment("low").unwrap().track < channel.segment("top").unwrap().track);

        // A constraint outweighs the sides
        let constrained = [demands.to_vec(), vec![demand(8, Side::Below, "top"), demand(8, Side::Above, "low")]].concat();
        let channel = assign(&constrained, &tracked, &[], SPACING).unwrap();
        assert!(channel.segment("top").unwrap().track < channel.segment("low").unwrap().track);
    }

    #[test]
    fn a_pair_shares_a_track_where_it_fits() {
        // Without the pair, "left" and "right" land on different tracks,
        // because "middle" takes the first track between them
        let demands = [
            demand(0, Side::Below, "left"),
            demand(3, Side::Below, "left"),
            demand(5, Side::Below, "middle"),
            demand(9, Side::Below, "middle"),
            demand(8, Side::Below, "right"),
            demand(11, Side::Below, "right"),
        ];
        let tracked = nets(&["left", "middle", "right"]);
        let channel = assign(&demands, &tracked, &[], SPACING).unwrap();
        let track = |channel: &Channel, net: &str| channel.segment(net).unwrap().track;
        assert_ne!(track(&channel, "left"), track(&channel, "right"));

        let pairs = [("left".to_string(), "right".to_string())];
        let channel = assign(&demands, &tracked, &pairs, SPACING).unwrap();
        assert_eq!(track(&channel, "left"), track(&channel, "right"));
        assert_ne!(track(&channel, "middle"), track(&channel, "left"));
        assert_eq!(channel.tracks, 2);

        // A partner that overlaps its first net takes a track of its own
        let pairs = [("left".to_string(), "middle".to_string())];
        let overlapping = [demands.to_vec(), vec![demand(2, Side::Below, "middle")]].concat();
        let channel = assign(&overlapping, &tracked, &pairs, SPACING).unwrap();
        assert_ne!(track(&channel, "left"), track(&channel, "middle"));
    }

    #[test]
    fn short_segments_take_the_least_area() {
        let segment = segment_of("a", vec![2], SPACING);
        assert!(segment.x1 - segment.x0 >= 720);
        assert_eq!(segment.x0 % 5, 0);
        assert_eq!(segment.x0 + segment.x1, 2 * 820);
    }
}
