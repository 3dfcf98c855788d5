// =============================================================================
// array/mod.rs    common-centroid unit patterns with dummy rings
// =============================================================================

use std::collections::HashSet;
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

    // odd member for the centre cell
    let odd: Vec<usize> = (0..members.len())
        .filter(|&index| members[index].units % 2 == 1)
        .collect();
    if odd.len() > 1 {
        let names: Vec<&str> = odd
            .iter()
            .map(|&index| members[index].name.as_str())
            .collect();
        return Err(ArrayError::CannotCentre {
            reason: format!(
                "members {} have odd unit counts but only one can take the centre cell",
                join_names(&names)
            ),
        });
    }
    let centre_member = odd.first().copied();

    // inner grid
    let total: usize = members.iter().map(|member| member.units as usize).sum();
    let (inner_rows, inner_cols) = inner_grid(total, centre_member.is_some());

    // pair positions, nearest first
    let order = pair_order(inner_rows, inner_cols);

    // assign pairs
    let shares: Vec<u64> = members
        .iter()
        .map(|member| u64::from(member.units / 2))
        .collect();
    let mut remaining = shares.clone();
    let mut inner = vec![Slot::Dummy; inner_rows * inner_cols];
    for &(row, col) in &order {
        let Some(member) = furthest_behind(&remaining, &shares) else {
            break;
        };
        remaining[member] -= 1;
        inner[row * inner_cols + col] = Slot::Member(member);
        inner[(inner_rows - 1 - row) * inner_cols + (inner_cols - 1 - col)] = Slot::Member(member);
    }
    if let Some(member) = centre_member {
        inner[(inner_rows / 2) * inner_cols + inner_cols / 2] = Slot::Member(member);
    }

    // dummy rings
    let rows = inner_rows + 2 * dummy_rings;
    let cols = inner_cols + 2 * dummy_rings;
    let mut slots = vec![Slot::Dummy; rows * cols];
    for row in 0..inner_rows {
        for col in 0..inner_cols {
            slots[(row + dummy_rings) * cols + col + dummy_rings] = inner[row * inner_cols + col];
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

// Not elongated, then fewest unused cells, then nearest to square, then no taller than wide.
type GridKey = (bool, usize, usize, bool);

fn inner_grid(total: usize, need_centre: bool) -> (usize, usize) {
    let mut best: Option<(GridKey, usize, usize)> = None;
    for rows in 1..=total {
        if need_centre && rows % 2 == 0 {
            continue;
        }
        let mut cols = total.div_ceil(rows);
        if need_centre && cols % 2 == 0 {
            cols += 1;
        }

        // Long thin grids spread a member's units far apart, so a grid more than
        // twice as long as it is wide is taken only when nothing squarer exists.
        let elongated = rows.max(cols) > 2 * rows.min(cols);
        let key = (elongated, rows * cols - total, rows.abs_diff(cols), cols < rows);
        if best.as_ref().is_none_or(|(best_key, _, _)| key < *best_key) {
            best = Some((key, rows, cols));
        }
    }
    let (_, rows, cols) = best.expect("total is at least one unit");
    (rows, cols)
}

// One cell of each mirror pair, taken from the upper half plane about the
// centre, sorted by distance, then angle from the +x axis, then row and column.
fn pair_order(rows: usize, cols: usize) -> Vec<(usize, usize)> {
    // offsets in half pitches keep the centre on integer coordinates
    let offset = |row: usize, col: usize| -> (i64, i64) {
        (
            2 * col as i64 - (cols as i64 - 1),
            2 * row as i64 - (rows as i64 - 1),
        )
    };

    let mut cells: Vec<(usize, usize)> = (0..rows)
        .flat_map(|row| (0..cols).map(move |col| (row, col)))
        .filter(|&(row, col)| {
            let (x, y) = offset(row, col);
            y > 0 || (y == 0 && x > 0)
        })
        .collect();

    cells.sort_by(|&a, &b| {
        let (ax, ay) = offset(a.0, a.1);
        let (bx, by) = offset(b.0, b.1);
        let distance = (ax * ax + ay * ay).cmp(&(bx * bx + by * by));
        let angle = 0.cmp(&(ax * by - ay * bx));
        distance.then(angle).then(a.cmp(&b))
    });
    cells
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

    #[test]
    fn two_odd_counts_refused() {
        let error = common_centroid(&members(&[3, 5]), 1).unwrap_err();
        assert!(matches!(error, ArrayError::CannotCentre { .. }));
        let message = error.to_string();
        assert!(
            message.contains("c1") && message.contains("c2"),
            "{message}"
        );
    }
}
