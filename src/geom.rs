use crate::tech::GdsLayer;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn moved(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// The rectangle reflected about the x axis.
    pub fn flipped(&self) -> Rect {
        Rect::new(self.x0, -self.y1, self.x1, -self.y0)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Label {
    pub layer: GdsLayer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Drawing {
    pub shapes: Vec<(GdsLayer, Rect)>,
    pub labels: Vec<Label>,
}

impl Drawing {
    pub fn rect(&mut self, layer: GdsLayer, rect: Rect) {
        self.shapes.push((layer, rect));
    }

    pub fn label(&mut self, layer: GdsLayer, text: &str, x: i64, y: i64) {
        self.labels.push(Label { layer, text: text.to_string(), x, y });
    }

    pub fn on(&self, layer: GdsLayer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |(l, _)| *l == layer).map(|(_, r)| r)
    }

    pub fn bbox_of(&self, layers: &[GdsLayer]) -> Option<Rect> {
        self.shapes
            .iter()
            .filter(|(l, _)| layers.contains(l))
            .map(|(_, r)| *r)
            .reduce(|a, b| a.union(&b))
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|(_, r)| *r).reduce(|a, b| a.union(&b))
    }

    pub fn moved(&self, dx: i64, dy: i64) -> Drawing {
        Drawing {
            shapes: self.shapes.iter().map(|(l, r)| (*l, r.moved(dx, dy))).collect(),
            labels: self
                .labels
                .iter()
                .map(|t| Label { layer: t.layer, text: t.text.clone(), x: t.x + dx, y: t.y + dy })
                .collect(),
        }
    }

    /// The drawing reflected about the x axis.
    pub fn flipped(&self) -> Drawing {
        Drawing {
            shapes: self.shapes.iter().map(|(l, r)| (*l, r.flipped())).collect(),
            labels: self.labels.iter().map(|t| Label { layer: t.layer, text: t.text.clone(), x: t.x, y: -t.y }).collect(),
        }
    }

    pub fn extend(&mut self, other: &Drawing) {
        self.shapes.extend(other.shapes.iter().cloned());
        self.labels.extend(other.labels.iter().cloned());
    }
}
