// =============================================================================
// array/mod.rs    common-centroid unit patterns with dummy rings
// =============================================================================

use std::collections::{HashMap, HashSet};
use std::fmt;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Member {
    pub name: String,
    pub units: u32,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Slot {
    Member(usize),
    Dummy,
}

#[derive(Clone, Debug)]
pub struct Pattern {
    pub rows: usize,
    pub cols: usize,
    pub dummy_rings: usize,
    slots: Vec<Slot>,
}

#[derive(Clone, Debug, PartialEq)]
pub enum ArrayError {
    NoMembers,
    ZeroUnits { member: String },
    DuplicateMember { member: String },
    CannotCentre { reason: String },
    NoDummyRing,
}

impl fmt::Display for ArrayError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            ArrayError::NoMembers => write!(f, "no members to place in the array"),
            ArrayError::ZeroUnits { member } => write!(f, "member {member} has zero units"),
            ArrayError::DuplicateMember { member } => {
                write!(f, "member {member} is listed more than once")
            }
            ArrayError::CannotCentre { reason } => write!(f, "cannot centre the array: {reason}"),
            ArrayError::NoDummyRing => write!(f, "at least one dummy ring is required"),
        }
    }
}

impl std::error::Error for ArrayError {}

// -----------------------------------------------------------------------------
// Pattern queries
// -----------------------------------------------------------------------------

impl Pattern {
    /// Slot at `row` (0 at the bottom) and `col` (0 at the left); panics outside the array.
    pub fn slot(&self, row: usize, col: usize) -> Slot {
        assert!(
            row < self.rows && col < self.cols,
            "cell ({row}, {col}) is outside the {} x {} array",
            self.rows,
            self.cols
        );
        self.slots[row * self.cols + col]
    }

    /// Rows of the placed region inside the dummy rings.
    pub fn inner_rows(&self) -> usize {
        self.rows - 2 * self.dummy_rings
    }

    /// Columns of the placed region inside the dummy rings.
    pub fn inner_cols(&self) -> usize {
        self.cols - 2 * self.dummy_rings
    }

    /// Units placed for `member`.
    pub fn count(&self, member: usize) -> usize {
        self.slots
            .iter()
            .filter(|&&slot| slot == Slot::Member(member))
            .count()
    }

    /// Dummy units in the whole array, rings included.
    pub fn dummies(&self) -> usize {
        self.slots
            .iter()
            .filter(|&&slot| slot == Slot::Dummy)
            .count()
    }

    /// Centroid of `member` in unit pitches from the array centre, as (x, y).
    pub fn centroid(&self, member: usize) -> (f64, f64) {
        let units = self.count(member);
        assert!(units > 0, "member {member} has no units in the pattern");

        let half_width = (self.cols as f64 - 1.0) / 2.0;
        let half_height = (self.rows as f64 - 1.0) / 2.0;
        let mut sum_x = 0.0;
        let mut sum_y = 0.0;
        for row in 0..self.rows {
            for col in 0..self.cols {
                if self.slot(row, col) == Slot::Member(member) {
                    sum_x += col as f64 - half_width;
                    sum_y += row as f64 - half_height;
                }
            }
        }
        (sum_x / units as f64, sum_y / units as f64)
    }

    /// Grid as text, top row first: 'A', 'B', 'C'... per member and 'd' per dummy.
    pub fn ascii(&self) -> String {
        self.to_string()
    }
}

impl fmt::Display for Pattern {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        for row in (0..self.rows).rev() {
            let line: String = (0..self.cols)
                .map(|col| match self.slot(row, col) {
                    Slot::Member(index) => member_letter(index),
                    Slot::Dummy => 'd',
                })
                .collect();
            writeln!(f, "{line}")?;
        }
        Ok(())
    }
}

// Members past the 26th share one marker, since lower case is taken by dummies.
fn member_letter(index: usize) -> char {
    match u8::try_from(index) {
        Ok(offset) if offset < 26 => char::from(b'A' + offset),
        _ => '?',
    }
}

// -----------------------------------------------------------------------------
// Pattern generation
// -----------------------------------------------------------------------------

/// Places each member's units about the array centre inside `dummy_rings` dummy rings.
pub fn common_centroid(members: &[Member], dummy_rings: usize) -> Result<Pattern, ArrayError> {
    // input checks
    if members.is_empty() {
        return Err(ArrayError::NoMembers);
    }
    if let Some(member) = members.iter().find(|member| member.units == 0) {
        return Err(ArrayError::ZeroUnits {
            member: member.name.clone(),
        });
    }
    let mut names = HashSet::new();
    for member in members {
        if !names.insert(member.name.as_str()) {
            return Err(ArrayError::DuplicateMember {
                member: member.name.clone(),
            });
        }
    }
    if dummy_rings == 0 {
        return Err(ArrayError::NoDummyRing);
    }

    // inner grid, exactly centred where any grid allows it
    let inner = exact_placement(members)
        .or_else(|| near_placement(members))
        .ok_or_else(|| refusal(members))?;

    // dummy rings
    let rows = inner.rows + 2 * dummy_rings;
    let cols = inner.cols + 2 * dummy_rings;
    let mut slots = vec![Slot::Dummy; rows * cols];
    for row in 0..inner.rows {
        for col in 0..inner.cols {
            slots[(row + dummy_rings) * cols + col + dummy_rings] = inner.slot((row, col));
        }
    }

    Ok(Pattern {
        rows,
        cols,
        dummy_rings,
        slots,
    })
}

fn join_names(names: &[&str]) -> String {
    match names.split_last() {
        Some((last, rest)) if !rest.is_empty() => format!("{} and {last}", rest.join(", ")),
        Some((last, _)) => (*last).to_string(),
        None => String::new(),
    }
}

fn refusal(members: &[Member]) -> ArrayError {
    let odd = odd_members(members);
    let names: Vec<&str> = odd.iter().map(|&index| members[index].name.as_str()).collect();
    ArrayError::CannotCentre {
        reason: format!(
            "members {} have odd unit counts, and no grid holds every centroid within half a unit pitch of the centre",
            join_names(&names)
        ),
    }
}

/// Members with an odd unit count, fewest units first, then in list order.
fn odd_members(members: &[Member]) -> Vec<usize> {
    let mut odd: Vec<usize> = (0..members.len())
        .filter(|&index| members[index].units % 2 == 1)
        .collect();
    odd.sort_by_key(|&index| (members[index].units, index));
    odd
}

// -----------------------------------------------------------------------------
// Inner grid
// -----------------------------------------------------------------------------

type Cell = (usize, usize);

// Cells still None are unused and become dummies.
struct Inner {
    rows: usize,
    cols: usize,
    cells: Vec<Option<Slot>>,
}

impl Inner {
    fn new(rows: usize, cols: usize) -> Inner {
        Inner {
            rows,
            cols,
            cells: vec![None; rows * cols],
        }
    }

    fn slot(&self, (row, col): Cell) -> Slot {
        self.cells[row * self.cols + col].unwrap_or(Slot::Dummy)
    }

    fn is_free(&self, (row, col): Cell) -> bool {
        self.cells[row * self.cols + col].is_none()
    }

    fn set(&mut self, (row, col): Cell, slot: Slot) {
        self.cells[row * self.cols + col] = Some(slot);
    }

    fn mirror(&self, (row, col): Cell) -> Cell {
        (self.rows - 1 - row, self.cols - 1 - col)
    }

    /// Offset from the centre in half pitches, so that it is whole on every grid.
    fn offset(&self, (row, col): Cell) -> (i64, i64) {
        (
            2 * col as i64 - (self.cols as i64 - 1),
            2 * row as i64 - (self.rows as i64 - 1),
        )
    }

    fn centre(&self) -> Option<Cell> {
        (self.rows % 2 == 1 && self.cols % 2 == 1).then_some((self.rows / 2, self.cols / 2))
    }
}

// Not elongated, then fewest unused cells, then nearest to square, then no taller than wide.
type GridKey = (bool, usize, usize, bool);

fn grid_key(cells: usize, rows: usize, cols: usize) -> GridKey {
    // Long thin grids spread a member's units far apart, so a grid more than
    // twice as long as it is wide is taken only when nothing squarer exists.
    let elongated = rows.max(cols) > 2 * rows.min(cols);
    (elongated, rows * cols - cells, rows.abs_diff(cols), cols < rows)
}

/// Grids of at least `cells` cells, best first; `odd_sides` keeps a centre cell.
fn grids(cells: usize, odd_sides: bool) -> Vec<(usize, usize)> {
    let mut found = Vec::new();
    for rows in 1..=cells {
        if odd_sides && rows % 2 == 0 {
            continue;
        }
        let least = cells.div_ceil(rows);
        for cols in [least, least + 1] {
            if odd_sides && cols % 2 == 0 {
                continue;
            }
            found.push((grid_key(cells, rows, cols), rows, cols));
        }
    }
    found.sort();
    found.dedup();
    found.into_iter().map(|(_, rows, cols)| (rows, cols)).collect()
}

// One cell of each mirror pair, taken from the upper half plane about the
// centre, sorted by distance, then angle from the +x axis, then row and column.
fn pair_order(inner: &Inner) -> Vec<Cell> {
    let mut cells: Vec<Cell> = (0..inner.rows)
        .flat_map(|row| (0..inner.cols).map(move |col| (row, col)))
        .filter(|&cell| {
            let (x, y) = inner.offset(cell);
            y > 0 || (y == 0 && x > 0)
        })
        .collect();

    cells.sort_by(|&a, &b| {
        let (ax, ay) = inner.offset(a);
        let (bx, by) = inner.offset(b);
        let distance = (ax * ax + ay * ay).cmp(&(bx * bx + by * by));
        let angle = 0.cmp(&(ax * by - ay * bx));
        distance.then(angle).then(a.cmp(&b))
    });
    cells
}

/// Mirror pairs of each member, its odd unit left out.
fn pair_counts(members: &[Member]) -> Vec<u64> {
    members
        .iter()
        .map(|member| u64::from(member.units / 2))
        .collect()
}

/// Gives the free pairs out in `order`, interleaving members by their share.
fn fill_pairs(inner: &mut Inner, order: &[Cell], pairs: Vec<u64>) -> Option<()> {
    let shares = pairs.clone();
    let mut remaining = pairs;
    for &cell in order {
        if !inner.is_free(cell) {
            continue;
        }
        let Some(member) = furthest_behind(&remaining, &shares) else {
            break;
        };
        remaining[member] -= 1;
        inner.set(cell, Slot::Member(member));
        inner.set(inner.mirror(cell), Slot::Member(member));
    }
    remaining.iter().all(|&left| left == 0).then_some(())
}

// Largest remaining / share, compared exactly; ties go to the lower index.
fn furthest_behind(remaining: &[u64], shares: &[u64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for member in 0..remaining.len() {
        if remaining[member] == 0 {
            continue;
        }
        let ahead = match best {
            None => true,
            Some(current) => {
                remaining[member] * shares[current] > remaining[current] * shares[member]
            }
        };
        if ahead {
            best = Some(member);
        }
    }
    best
}

// -----------------------------------------------------------------------------
// Exact placement
// -----------------------------------------------------------------------------
// Units in mirror pairs have their centroid at the centre. An odd member takes
// the centre cell, or three cells whose offsets sum to zero, which exist only
// where both sides are odd. Two odd members share one triplet and its mirror;
// a triplet whose mirror has no odd member left leaves three dummies.

fn exact_placement(members: &[Member]) -> Option<Inner> {
    let mut odd = odd_members(members);
    let single_units = odd.iter().filter(|&&index| members[index].units == 1).count();
    if single_units > 1 {
        return None;
    }

    // roles, the fewest units at the centre
    let centre = (single_units == 1 || odd.len() % 2 == 1).then(|| odd.remove(0));
    let triplets: Vec<(usize, Option<usize>)> = odd
        .chunks(2)
        .map(|two| (two[0], two.get(1).copied()))
        .collect();

    let total: usize = members.iter().map(|member| member.units as usize).sum();
    let unused_centre = usize::from(centre.is_none() && !triplets.is_empty());
    let lone = triplets.iter().filter(|(_, second)| second.is_none()).count();
    let cells = total + unused_centre + 3 * lone;

    let odd_sides = centre.is_some() || !triplets.is_empty();
    grids(cells, odd_sides)
        .into_iter()
        .find_map(|(rows, cols)| place_exact(members, rows, cols, centre, &triplets))
}

fn place_exact(
    members: &[Member],
    rows: usize,
    cols: usize,
    centre: Option<usize>,
    triplets: &[(usize, Option<usize>)],
) -> Option<Inner> {
    let mut inner = Inner::new(rows, cols);
    let order = pair_order(&inner);
    let mut pairs = pair_counts(members);

    if let Some(member) = centre {
        inner.set(inner.centre()?, Slot::Member(member));
    }
    for &(first, second) in triplets {
        for cell in zero_sum_triplet(&inner, &order)? {
            inner.set(cell, Slot::Member(first));
            let mirror = second.map_or(Slot::Dummy, Slot::Member);
            inner.set(inner.mirror(cell), mirror);
        }
        pairs[first] -= 1;
        if let Some(second) = second {
            pairs[second] -= 1;
        }
    }

    fill_pairs(&mut inner, &order, pairs)?;
    Some(inner)
}

/// Three free cells, one from each of three free pairs, whose offsets sum to
/// zero; the pairs are the earliest in `order` that hold one.
fn zero_sum_triplet(inner: &Inner, order: &[Cell]) -> Option<[Cell; 3]> {
    let free: Vec<Cell> = order
        .iter()
        .copied()
        .filter(|&cell| inner.is_free(cell))
        .collect();
    let mut by_offset = HashMap::new();
    for (index, &cell) in free.iter().enumerate() {
        by_offset.insert(inner.offset(cell), (index, cell));
        let (x, y) = inner.offset(cell);
        by_offset.insert((-x, -y), (index, inner.mirror(cell)));
    }

    for last in 0..free.len() {
        let (last_x, last_y) = inner.offset(free[last]);
        for middle in 0..last {
            for middle_cell in [free[middle], inner.mirror(free[middle])] {
                let (middle_x, middle_y) = inner.offset(middle_cell);
                let needed = (-(last_x + middle_x), -(last_y + middle_y));
                if let Some(&(first, first_cell)) = by_offset.get(&needed) {
                    if first < middle {
                        return Some([first_cell, middle_cell, free[last]]);
                    }
                }
            }
        }
    }
    None
}

// -----------------------------------------------------------------------------
// Placement within half a pitch
// -----------------------------------------------------------------------------
// Where two members have one unit each, only one can be exactly centred. Each
// odd member then keeps its units in mirror pairs but one, and the members
// with the fewest units take the cells nearest the centre for that unit. A
// unit at offset d moves a member of n units by d / n, so it must lie within
// n / 2 pitches of the centre along each axis.

fn near_placement(members: &[Member]) -> Option<Inner> {
    let odd = odd_members(members);
    let total: usize = members.iter().map(|member| member.units as usize).sum();
    grids(total, false)
        .into_iter()
        .find_map(|(rows, cols)| place_near(members, &odd, rows, cols))
}

fn place_near(members: &[Member], odd: &[usize], rows: usize, cols: usize) -> Option<Inner> {
    let mut inner = Inner::new(rows, cols);
    let order = pair_order(&inner);
    let mut nearest: Vec<Cell> = inner.centre().into_iter().collect();
    for &cell in &order {
        nearest.push(cell);
        nearest.push(inner.mirror(cell));
    }
    if nearest.len() < odd.len() {
        return None;
    }

    for (&member, &cell) in odd.iter().zip(&nearest) {
        let (x, y) = inner.offset(cell);
        let reach = i64::from(members[member].units);
        if x.abs() > reach || y.abs() > reach {
            return None;
        }
        inner.set(cell, Slot::Member(member));
    }

    // the other half of a pair holding one single unit
    if let Some(&last) = nearest[..odd.len()].last() {
        let mirror = inner.mirror(last);
        if inner.is_free(mirror) {
            inner.set(mirror, Slot::Dummy);
        }
    }

    fill_pairs(&mut inner, &order, pair_counts(members))?;
    Some(inner)
}

// -----------------------------------------------------------------------------
// Tests
// -----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn members(units: &[u32]) -> Vec<Member> {
        units
            .iter()
            .enumerate()
            .map(|(index, &units)| Member {
                name: format!("c{}", index + 1),
                units,
            })
            .collect()
    }

    fn pattern(units: &[u32]) -> Pattern {
        common_centroid(&members(units), 1).expect("pattern builds")
    }

    fn assert_centred(units: &[u32]) {
        let pattern = pattern(units);
        for member in 0..units.len() {
            let (x, y) = pattern.centroid(member);
            assert!(
                x.abs() <= 0.5 && y.abs() <= 0.5,
                "{units:?} member {member} at ({x}, {y})"
            );
            assert!(
                x.abs() <= 1e-9 && y.abs() <= 1e-9,
                "{units:?} member {member} at ({x}, {y})"
            );
        }
    }

    fn assert_ring_complete(units: &[u32], rings: usize) {
        let pattern = common_centroid(&members(units), rings).expect("pattern builds");
        for row in 0..pattern.rows {
            for col in 0..pattern.cols {
                let in_ring = row < rings
                    || col < rings
                    || row >= pattern.rows - rings
                    || col >= pattern.cols - rings;
                if in_ring {
                    assert_eq!(pattern.slot(row, col), Slot::Dummy, "cell ({row}, {col})");
                }
            }
        }
    }

    // centring

    #[test]
    fn centred_46_3() {
        assert_centred(&[46, 3]);
    }

    #[test]
    fn centred_3_46() {
        assert_centred(&[3, 46]);
    }

    #[test]
    fn centred_66_4() {
        assert_centred(&[66, 4]);
    }

    #[test]
    fn centred_4_66() {
        assert_centred(&[4, 66]);
    }

    #[test]
    fn centred_10_10() {
        assert_centred(&[10, 10]);
    }

    #[test]
    fn centred_1_8() {
        assert_centred(&[1, 8]);
    }

    #[test]
    fn centred_8_1() {
        assert_centred(&[8, 1]);
    }

    #[test]
    fn centred_three_members() {
        assert_centred(&[20, 6, 1]);
    }

    // counts

    #[test]
    fn counts_kept() {
        for units in [
            &[46, 3][..],
            &[66, 4],
            &[10, 10],
            &[1, 8],
            &[20, 6, 1],
            &[2],
        ] {
            let pattern = pattern(units);
            for (member, &expected) in units.iter().enumerate() {
                assert_eq!(
                    pattern.count(member),
                    expected as usize,
                    "{units:?} member {member}"
                );
            }
            let placed: usize = units.iter().map(|&count| count as usize).sum();
            assert_eq!(
                pattern.dummies(),
                pattern.rows * pattern.cols - placed,
                "{units:?}"
            );
        }
    }

    // dummy rings

    #[test]
    fn one_ring_complete() {
        assert_ring_complete(&[46, 3], 1);
        assert_ring_complete(&[66, 4], 1);
    }

    #[test]
    fn two_rings_complete() {
        assert_ring_complete(&[46, 3], 2);
        assert_ring_complete(&[20, 6, 1], 2);
    }

    #[test]
    fn rings_add_to_inner_grid() {
        let pattern = common_centroid(&members(&[46, 3]), 2).expect("pattern builds");
        assert_eq!((pattern.rows, pattern.cols), (11, 11));
    }

    // member order

    #[test]
    fn either_order_consistent() {
        for (forward, reverse) in [([46, 3], [3, 46]), ([66, 4], [4, 66]), ([1, 8], [8, 1])] {
            let one = pattern(&forward);
            let other = pattern(&reverse);
            assert_eq!(
                (one.inner_rows(), one.inner_cols()),
                (other.inner_rows(), other.inner_cols())
            );
            assert_eq!(one.count(0), other.count(1));
            assert_eq!(one.count(1), other.count(0));
            assert_eq!(one.centroid(0), other.centroid(1));
            assert_eq!(one.centroid(1), other.centroid(0));
        }
    }

    #[test]
    fn deterministic() {
        assert_eq!(pattern(&[20, 6, 1]).ascii(), pattern(&[20, 6, 1]).ascii());
    }

    // inner grid

    #[test]
    fn grid_46_3_is_square_and_full() {
        let pattern = pattern(&[46, 3]);
        assert_eq!((pattern.inner_rows(), pattern.inner_cols()), (7, 7));
        assert_eq!(pattern.inner_rows() * pattern.inner_cols() - 49, 0);
    }

    #[test]
    fn grid_66_4_wastes_fewest_cells() {
        let pattern = pattern(&[66, 4]);
        let fewest = (1..=70)
            .map(|rows| rows * 70_usize.div_ceil(rows) - 70)
            .min();
        let unused = pattern.inner_rows() * pattern.inner_cols() - 70;
        assert!(Some(unused) <= fewest, "{unused} unused cells");
    }

    #[test]
    fn grid_odd_member_has_odd_sides() {
        let pattern = pattern(&[20, 6, 1]);
        assert!(pattern.inner_rows() % 2 == 1 && pattern.inner_cols() % 2 == 1);
    }

    #[test]
    fn grid_of_prime_total_stays_near_square() {
        let pattern = pattern(&[46, 1]);
        let (rows, cols) = (pattern.inner_rows(), pattern.inner_cols());
        assert!(rows.max(cols) <= 2 * rows.min(cols), "{rows} x {cols}");
    }

    #[test]
    fn grid_wider_than_tall() {
        let pattern = pattern(&[10, 10]);
        assert_eq!((pattern.inner_rows(), pattern.inner_cols()), (4, 5));
    }

    // spread

    #[test]
    fn small_member_near_centre() {
        let pattern = pattern(&[46, 3]);
        let centre = pattern.rows / 2;
        for row in 0..pattern.rows {
            for col in 0..pattern.cols {
                if pattern.slot(row, col) == Slot::Member(1) {
                    assert!(row.abs_diff(centre) <= 1 && col.abs_diff(centre) <= 1);
                }
            }
        }
    }

    #[test]
    fn odd_member_takes_centre() {
        let pattern = pattern(&[8, 1]);
        assert_eq!(pattern.slot(2, 2), Slot::Member(1));
    }

    // text output

    #[test]
    fn ascii_top_row_first() {
        let pattern = pattern(&[2, 2]);
        assert_eq!(pattern.slot(2, 1), Slot::Member(1));
        let text = pattern.ascii();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines, ["dddd", "dBAd", "dABd", "dddd"]);
    }

    // errors

    #[test]
    fn zero_units_refused() {
        let error = common_centroid(&members(&[4, 0]), 1).unwrap_err();
        assert_eq!(
            error,
            ArrayError::ZeroUnits {
                member: "c2".to_string()
            }
        );
        assert_eq!(error.to_string(), "member c2 has zero units");
    }

    #[test]
    fn empty_list_refused() {
        assert_eq!(common_centroid(&[], 1).unwrap_err(), ArrayError::NoMembers);
    }

    #[test]
    fn duplicate_names_refused() {
        let mut list = members(&[4, 6]);
        list[1].name = "c1".to_string();
        let error = common_centroid(&list, 1).unwrap_err();
        assert_eq!(
            error,
            ArrayError::DuplicateMember {
                member: "c1".to_string()
            }
        );
        assert!(error.to_string().contains("c1"));
    }

    #[test]
    fn no_dummy_ring_refused() {
        assert_eq!(
            common_centroid(&members(&[4, 6]), 0).unwrap_err(),
            ArrayError::NoDummyRing
        );
    }

    // several odd members

    fn assert_near(units: &[u32]) -> Pattern {
        let pattern = pattern(units);
        for member in 0..units.len() {
            let (x, y) = pattern.centroid(member);
            assert!(
                x.abs() <= 0.5 + 1e-9 && y.abs() <= 0.5 + 1e-9,
                "{units:?} member {member} at ({x}, {y})\n{pattern}"
            );
            assert_eq!(pattern.count(member), units[member] as usize, "{units:?}");
        }
        pattern
    }

    fn worst_offset(pattern: &Pattern, members: usize) -> f64 {
        (0..members)
            .map(|member| {
                let (x, y) = pattern.centroid(member);
                x.abs().max(y.abs())
            })
            .fold(0.0, f64::max)
    }

    #[test]
    fn two_odd_counts_centred_in_both_orders() {
        assert_centred(&[3, 5]);
        assert_centred(&[5, 3]);
        assert_centred(&[45, 3]);
        assert_centred(&[3, 45]);
    }

    #[test]
    fn three_odd_counts_centred() {
        assert_centred(&[5, 7, 9]);
        assert_centred(&[9, 5, 7]);
        assert_centred(&[1, 3, 5, 7]);
        assert_centred(&[7, 5, 3, 1]);
    }

    #[test]
    fn counts_of_the_random_draw_centred() {
        for units in [&[23, 39, 34][..], &[34, 39, 23], &[39, 23, 34], &[1, 11], &[11, 1]] {
            assert_centred(units);
            let pattern = pattern(units);
            for (member, &expected) in units.iter().enumerate() {
                assert_eq!(pattern.count(member), expected as usize, "{units:?}");
            }
        }
    }

    #[test]
    fn single_unit_takes_centre_beside_an_odd_member() {
        for (units, single) in [(&[1, 11][..], 0), (&[11, 1], 1), (&[17, 40, 1], 2)] {
            let pattern = pattern(units);
            let centre = (pattern.rows / 2, pattern.cols / 2);
            assert_eq!(pattern.slot(centre.0, centre.1), Slot::Member(single), "{units:?}");
        }
    }

    #[test]
    fn lone_triplet_leaves_its_mirror_to_dummies() {
        // 1 at the centre, 3 on a triplet, the triplet's mirror unused
        let pattern = pattern(&[1, 3]);
        assert_eq!((pattern.inner_rows(), pattern.inner_cols()), (3, 3));
        assert_eq!(pattern.dummies(), 5 * 5 - 4);
    }

    #[test]
    fn two_odd_members_share_one_unused_centre() {
        let pattern = pattern(&[3, 5]);
        assert_eq!((pattern.inner_rows(), pattern.inner_cols()), (3, 3));
        assert_eq!(pattern.slot(2, 2), Slot::Dummy);
    }

    #[test]
    fn two_single_units_within_half_a_pitch() {
        for units in [&[1, 1][..], &[1, 1, 6], &[6, 1, 1], &[1, 6, 1]] {
            let pattern = assert_near(units);
            assert!(
                pattern.inner_rows() % 2 == 0 || pattern.inner_cols() % 2 == 0,
                "{units:?} on an odd grid puts a single unit a whole pitch out"
            );
            assert!(worst_offset(&pattern, units.len()) > 1e-9, "{units:?} exact");
        }
    }

    #[test]
    fn near_placement_keeps_larger_odd_members_close() {
        let pattern = assert_near(&[1, 1, 3, 3]);
        for member in [2, 3] {
            let (x, y) = pattern.centroid(member);
            assert!(x.abs() <= 0.5 / 3.0 + 1e-9 && y.abs() <= 0.5 / 3.0 + 1e-9, "({x}, {y})");
        }
    }

    #[test]
    fn four_single_units_held() {
        let pattern = assert_near(&[1, 1, 1, 1]);
        assert_eq!(worst_offset(&pattern, 4), 0.5);
        assert_near(&[1, 1, 1, 1, 8]);
    }

    #[test]
    fn five_single_units_refused() {
        let error = common_centroid(&members(&[1, 1, 1, 1, 1]), 1).unwrap_err();
        assert!(matches!(error, ArrayError::CannotCentre { .. }));
        let message = error.to_string();
        assert!(
            message.contains("c1, c2, c3, c4 and c5") && message.contains("half a unit pitch"),
            "{message}"
        );
        assert!(common_centroid(&members(&[8, 1, 1, 1, 1, 1]), 2).is_err());
    }

    #[test]
    fn refusal_names_only_odd_members() {
        let message = common_centroid(&members(&[1, 2, 1, 1, 1, 1]), 1)
            .unwrap_err()
            .to_string();
        assert!(message.contains("c1, c3, c4, c5 and c6"), "{message}");
        assert!(!message.contains("c2"), "{message}");
    }

    #[test]
    fn triplets_sum_to_zero_on_a_single_row() {
        let mut inner = Inner::new(1, 7);
        let order = pair_order(&inner);
        let cells = zero_sum_triplet(&inner, &order).expect("a triplet on 1 x 7");
        let sum = cells
            .iter()
            .map(|&cell| inner.offset(cell))
            .fold((0, 0), |(x, y), (dx, dy)| (x + dx, y + dy));
        assert_eq!(sum, (0, 0));
        for cell in cells {
            inner.set(cell, Slot::Dummy);
            inner.set(inner.mirror(cell), Slot::Dummy);
        }
        assert!(zero_sum_triplet(&inner, &order).is_none());
    }

    #[test]
    fn no_triplet_on_a_grid_of_three() {
        let inner = Inner::new(1, 3);
        assert!(zero_sum_triplet(&inner, &pair_order(&inner)).is_none());
    }

    #[test]
    fn large_odd_members_centred() {
        assert_centred(&[401, 399, 397, 1]);
        assert_centred(&[2, 999]);
    }
}
